// ==============================================================================
// reset_tb.sv  --  Unknown outputs of the model and sequencer
// ==============================================================================
// The pump settings are stimulus from bench/logic.tcl, not fitted values.

`timescale 1ns/1ps

module reset_tb;

    localparam integer OUTPUTS = 7;

    logic CLK;
    logic EN = 1'b0;
    real  VREF = 0.6;
    real  VOUT;
    logic PGOOD;

    bit     sampling = 1'b0;
    integer samples = 0;
    integer unknown = 0;
    integer unknown_of [OUTPUTS];
    string  names [OUTPUTS] = '{"PGOOD", "VOUT", "pgood", "gclk_reg", "gclk_boost", "cmp_clk", "run"};

    milbo_model dut (.*);
    milbo_clock clock (.run(1'b1), .CLK(CLK));

    // Two samples in each half period
    task automatic sample();
        bit known [OUTPUTS];
        known[0] = (PGOOD === 1'b0 || PGOOD === 1'b1);
        known[1] = (VOUT == VOUT);
        known[2] = (dut.pgood_seq === 1'b0 || dut.pgood_seq === 1'b1);
        known[3] = (dut.gclk_reg === 1'b0 || dut.gclk_reg === 1'b1);
        known[4] = (dut.gclk_boost === 1'b0 || dut.gclk_boost === 1'b1);
        known[5] = (dut.cmp_clk === 1'b0 || dut.cmp_clk === 1'b1);
        known[6] = (dut.run === 1'b0 || dut.run === 1'b1);
        samples = samples + 1;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (!known[index]) begin
                if (unknown_of[index] == 0) $display("reset_tb: %s unknown at %.3f ns", names[index], $realtime);
                unknown_of[index] = unknown_of[index] + 1;
                unknown = unknown + 1;
            end
        end
    endtask

    always @(CLK) begin
        #1 if (sampling) sample();
        #5 if (sampling) sample();
    end

    // Off, enable with reset release, off again and a second enable
    initial begin
        for (int index = 0; index < OUTPUTS; index++) unknown_of[index] = 0;
        sampling = 1'b1;
        #800;
        EN = 1'b1;
        #4000;
        EN = 1'b0;
        #800;
        EN = 1'b1;
        #2000;
        EN = 1'b0;
        #400;
        sampling = 1'b0;

        for (int index = 0; index < OUTPUTS; index++)
            $display("reset_tb: %s unknown in %0d of %0d samples", names[index], unknown_of[index], samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
