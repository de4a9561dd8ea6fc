* Level shifters
.subckt lshift VDD VDDD VSS VDDD_OK BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK EN_H ENB_H TE0_H TE1_H TE2_H TE3_H TEB0_H TEB1_H TEB2_H TEB3_H BIAS_OK_L VDDD_OK_L

* Shift BIAS_EN
* The NAND with VDDD_OK drives the complement high and the true output low
* while VDDD is absent, because the latch state is then undefined.
xmienn inb_en BIAS_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input complement
xmienp inb_en BIAS_EN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS
xmsena levelb_en BIAS_EN VSS VSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; wide, overpowers the pull-up with 1.08 V gate drive
xmsenb level_en inb_en VSS VSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; matches the other side
xmsenc level_en levelb_en VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long and weak, loses to the NMOS
xmsend levelb_en level_en VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the other side
xmgena ENB_H level_en VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NAND with VDDD_OK
xmgenb ENB_H VDDD_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the complement high without VDDD
xmgenc ENB_H level_en stack_en VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair
xmgend stack_en VDDD_OK VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair
xmoenn EN_H ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; true output
xmoenp EN_H ENB_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS

* Shift TE0
xmite0n inb_te0 TE0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmite0p inb_te0 TE0 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmste0a levelb_te0 TE0 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as for BIAS_EN
xmste0b level_te0 inb_te0 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as for BIAS_EN
xmste0c level_te0 levelb_te0 VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmste0d levelb_te0 level_te0 VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmgte0a TEB0_H level_te0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte0b TEB0_H VDDD_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte0c TEB0_H level_te0 stack_te0 VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte0d stack_te0 VDDD_OK VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmote0n TE0_H TEB0_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmote0p TE0_H TEB0_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as for BIAS_EN

* Shift TE1
xmite1n inb_te1 TE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmite1p inb_te1 TE1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmste1a levelb_te1 TE1 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as for BIAS_EN
xmste1b level_te1 inb_te1 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as for BIAS_EN
xmste1c level_te1 levelb_te1 VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmste1d levelb_te1 level_te1 VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmgte1a TEB1_H level_te1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte1b TEB1_H VDDD_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte1c TEB1_H level_te1 stack_te1 VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte1d stack_te1 VDDD_OK VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmote1n TE1_H TEB1_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmote1p TE1_H TEB1_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as for BIAS_EN

* Shift TE2
xmite2n inb_te2 TE2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmite2p inb_te2 TE2 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmste2a levelb_te2 TE2 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as for BIAS_EN
xmste2b level_te2 inb_te2 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as for BIAS_EN
xmste2c level_te2 levelb_te2 VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmste2d levelb_te2 level_te2 VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmgte2a TEB2_H level_te2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte2b TEB2_H VDDD_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte2c TEB2_H level_te2 stack_te2 VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte2d stack_te2 VDDD_OK VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmote2n TE2_H TEB2_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmote2p TE2_H TEB2_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as for BIAS_EN

* Shift TE3
xmite3n inb_te3 TE3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmite3p inb_te3 TE3 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmste3a levelb_te3 TE3 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as for BIAS_EN
xmste3b level_te3 inb_te3 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as for BIAS_EN
xmste3c level_te3 levelb_te3 VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmste3d levelb_te3 level_te3 VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_EN
xmgte3a TEB3_H level_te3 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte3b TEB3_H VDDD_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte3c TEB3_H level_te3 stack_te3 VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmgte3d stack_te3 VDDD_OK VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmote3n TE3_H TEB3_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_EN
xmote3p TE3_H TEB3_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as for BIAS_EN

* Shift BIAS_OK down
* The NMOS is gated from the VDD side and the pull-up is weak, so the output is low whenever VDD
* is absent. An inverter fed from VDD would read high then, with VDDD up first.
xmdbiasa pull_bias BIAS_OK VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate from VDD
xmdbiasb pull_bias VSS VDDD VDDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; weak pull-up, about 0.3 uA
xmdbiasc BIAS_OK_L pull_bias VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output inverter
xmdbiasd BIAS_OK_L pull_bias VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS

* Shift VDDD_OK down
xmdvddda pull_vddd VDDD_OK VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_OK
xmdvdddb pull_vddd VSS VDDD VDDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; as for BIAS_OK
xmdvdddc VDDD_OK_L pull_vddd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for BIAS_OK
xmdvdddd VDDD_OK_L pull_vddd VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for BIAS_OK

* Load the control wires
xcwen EN_H VSS cparasitic c=30f ; wire to ebgen or testmux
xcwenb ENB_H VSS cparasitic c=30f ; wire to ebgen or testmux
xcwte0 TE0_H VSS cparasitic c=30f ; wire to ebgen or testmux
xcwte1 TE1_H VSS cparasitic c=30f ; wire to ebgen or testmux
xcwte2 TE2_H VSS cparasitic c=30f ; wire to ebgen or testmux
xcwte3 TE3_H VSS cparasitic c=30f ; wire to ebgen or testmux
xcwteb0 TEB0_H VSS cparasitic c=30f ; wire to ebgen or testmux
xcwteb1 TEB1_H VSS cparasitic c=30f ; wire to ebgen or testmux
xcwteb2 TEB2_H VSS cparasitic c=30f ; wire to ebgen or testmux
xcwteb3 TEB3_H VSS cparasitic c=30f ; wire to ebgen or testmux

.ends lshift
