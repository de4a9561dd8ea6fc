// tidysine_ctrl reset test

`timescale 1ns/1ps

module logic_reset_tb;

    // Clears: RST_N, PD and VDDD_OK. Clock modes: running, stopped low and stopped high.
    // A clock edge with unknown inputs takes the else branch of each if and so can define a flop
    // that the clear leaves out; only the stopped-low mode has no edge before the clear.
    localparam int  Clears = 3;
    localparam int  Modes = 3;
    localparam int  Cases = Clears * Modes;
    localparam time Half = 25;
    localparam time Cycle = 2 * Half;
    localparam int  RunCycles = 1100;
    // Every output rises in the run: bias_en, each test enable as TSEL steps through all four
    // channels, and ready
    localparam logic [5:0] Driven = 6'b111111;

    function automatic string clear_name(input int clear);
        case (clear)
            0: return "RST_N";
            1: return "PD";
            default: return "VDDD_OK";
        endcase
    endfunction

    function automatic string mode_name(input int mode);
        case (mode)
            0: return "running";
            1: return "stopped low";
            default: return "stopped high";
        endcase
    endfunction

    function automatic string output_name(input int bit_index);
        case (bit_index)
            0: return "ready";
            5: return "bias_en";
            default: return $sformatf("te[%0d]", bit_index - 1);
        endcase
    endfunction

    int turn = 0;
    int unknown_outputs = 0;

    // Give each case its own instance, so each starts with every flop unknown
    for (genvar k = 0; k < Cases; k++) begin : cases
        localparam int Clear = k / Modes;
        localparam int Mode = k % Modes;

        logic       clk, rst_n, pd, test, bias_ok, vddd_ok;
        logic [1:0] tsel;
        logic       bias_en, ready;
        logic [3:0] te;
        logic       armed = 1'b0;
        logic       running = 1'b0;
        logic [5:0] unknown = '0;
        logic [5:0] risen = '0;
        logic [5:0] set_in_clear = '0;
        logic       held = 1'b0;
        logic       two_channels = 1'b0;
        logic [5:0] off_value;
        wire  [5:0] outputs = {bias_en, te, ready};

        tidysine_ctrl dut (.*);

        // Run the clock
        always begin
            wait (running);
            #Half clk = ~clk;
        end

        // Watch the outputs once the clear has acted
        always @(outputs or armed)
            if (armed)
                for (int b = 0; b < 6; b++) begin
                    if ($isunknown(outputs[b]) && !unknown[b]) begin
                        unknown[b] = 1'b1;
                        $display("case %0d: %s unknown (%b) at %0t", k, output_name(b), outputs[b], $time);
                    end
                    if (outputs[b] === 1'b1) risen[b] = 1'b1;
                    if (held && outputs[b] === 1'b1 && !set_in_clear[b]) begin
                        set_in_clear[b] = 1'b1;
                        $display("case %0d: %s reads 1 while %s is held at %0t", k, output_name(b),
                                 clear_name(Clear), $time);
                    end
                    if ($countones(te) > 1 && !two_channels) begin
                        two_channels = 1'b1;
                        $display("case %0d: two test enables high (te = %b) at %0t", k, te, $time);
                    end
                end

        task automatic drive_clear(input logic active);
            case (Clear)
                0: rst_n = !active;
                1: pd = active;
                2: vddd_ok = !active;
            endcase
        endtask

        task automatic define_other_inputs;
            if (Clear != 0) rst_n = 1'b1;
            if (Clear != 1) pd = 1'b0;
            if (Clear != 2) vddd_ok = 1'b1;
            test = 1'b1;
            tsel = 2'b01;
            bias_ok = 1'b1;
        endtask

        initial begin
            wait (turn == k);
            $display("case %0d: %s with the clock %s, every input and flop unknown", k, clear_name(Clear),
                     mode_name(Mode));

            // Start or stop the clock with every other input unknown
            case (Mode)
                0: begin clk = 1'b0; running = 1'b1; end
                1: clk = 1'b0;
                2: clk = 1'b1;
            endcase
            #203;

            // Assert the clear alone; the other clears stay unknown
            drive_clear(1'b1);
            #1 armed = 1'b1;
            held = 1'b1;
            #500;

            // Release it with the inputs defined
            define_other_inputs();
            #100 held = 1'b0;
            drive_clear(1'b0);
            #500;
            if (!running) begin
                $display("case %0d: starting the clock 500 ns after the release", k);
                running = 1'b1;
            end

            // Run to READY, step TSEL through the other three channels, leave test mode and drop
            // BIAS_OK
            #(RunCycles * Cycle) tsel = 2'b10;
            #(20 * Cycle) tsel = 2'b11;
            #(20 * Cycle) tsel = 2'b00;
            #(20 * Cycle) test = 1'b0;
            #(10 * Cycle) bias_ok = 1'b0;
            #(5 * Cycle);
            armed = 1'b0;
            running = 1'b0;

            // Require every driven output to rise, and one channel at a time
            // Outputs stuck low are never unknown, so the count alone would pass them; the test
            // stops here with an error and no figure instead.
            for (int b = 0; b < 6; b++)
                if (Driven[b] && !risen[b])
                    $fatal(1, "case %0d: %s never rose after the release", k, output_name(b));
            $display("case %0d: bias_en, te[0] to te[3] and ready rose after the release", k);
            if (two_channels)
                $fatal(1, "case %0d: two test enables were high together", k);

            // Count the outputs off their reset value: unknown after the clear, or 1 while it is held
            off_value = unknown | set_in_clear;
            unknown_outputs += $countones(off_value);
            $display("case %0d: %0d unknown outputs, %0d reading 1 while %s was held", k,
                     $countones(unknown), $countones(set_in_clear), clear_name(Clear));
            turn = k + 1;
        end
    end

    initial begin
        wait (turn == Cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(Cases * (RunCycles + 200) * Cycle * 2);
        $fatal(1, "the reset test did not finish");
    end

endmodule
