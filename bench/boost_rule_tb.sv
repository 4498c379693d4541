// ==============================================================================
// boost_rule_tb.sv  --  Sequencer boost rule over a wake-up ramp
// ==============================================================================
// The sequencer RTL with the kit's cell models, and a VOUT that each gated
// clock pulse raises and the load lowers. Prints the boost pulses between the
// first high power-good decision and the first high regulation decision, and
// the failures counted.

`timescale 1ns/1ps

module boost_rule_tb;

    // Thresholds and steps, in volts
    localparam real PG_TRIP   = 1.920;
    localparam real REG_TRIP  = 1.986;
    localparam real REG_STEP  = 0.006;   // regulation branch pulse
    localparam real BOOST_STEP = 0.030;  // boost branch pulse near 2 V at ff
    localparam real DROOP     = 0.004;   // load per period

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp_reg = 1'b0;
    logic cmp_pg = 1'b0;
    logic gclk_reg, gclk_boost, cmp_clk, pgood, run;
    real  vout = 0.0;

    integer boost_window = 0;   // boost pulses between the two first decisions
    integer boost_wake = 0;     // boost pulses before the first high pg decision
    integer failures = 0;
    bit     seen_pg = 1'b0;
    bit     seen_reg = 1'b0;

    milbo_sequencer dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .cmp_reg    (cmp_reg),
        .cmp_pg     (cmp_pg),
        .gclk_reg   (gclk_reg),
        .gclk_boost (gclk_boost),
        .cmp_clk    (cmp_clk),
        .pgood      (pgood),
        .run        (run)
    );

    // 50 MHz clock
    always #10 clk = ~clk;

    // Comparators decide on the rising comparator clock
    always @(posedge cmp_clk) begin
        #1;
        cmp_reg = (vout > REG_TRIP);
        cmp_pg  = (vout > PG_TRIP);
    end

    // The sequencer reads each decision at the next rising clock
    always @(posedge clk) begin
        if (run && cmp_pg)  seen_pg  = 1'b1;
        if (run && cmp_reg) seen_reg = 1'b1;
    end

    // Pump and load
    always @(posedge gclk_reg)   vout = vout + REG_STEP;
    always @(posedge gclk_boost) begin
        vout = vout + BOOST_STEP;
        if (seen_pg && !seen_reg) boost_window = boost_window + 1;
        if (!seen_pg)             boost_wake = boost_wake + 1;
    end
    always @(negedge clk) if (vout > DROOP) vout = vout - DROOP;

    initial begin
        #95 rst_n = 1'b1;
        #10000;
        if (!seen_pg)          begin failures = failures + 1; $display("miss: no high power-good decision"); end
        if (!seen_reg)         begin failures = failures + 1; $display("miss: no high regulation decision"); end
        if (boost_wake == 0)   begin failures = failures + 1; $display("miss: no boost pulse during wake-up"); end
        if (boost_window != 0) begin failures = failures + 1; $display("miss: boost ran after power-good"); end
        if (!pgood)            begin failures = failures + 1; $display("miss: PGOOD not high"); end
        $display("boost_wake_pulses = %0d", boost_wake);
        $display("boost_window_pulses = %0d", boost_window);
        $display("vout_end_v = %.3f", vout);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
