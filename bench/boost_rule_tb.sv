// ==============================================================================
// boost_rule_tb.sv  --  Sequencer boost rule over two wake-up ramps
// ==============================================================================
// VOUT is a sum of pump steps less a load step each period. The regulation
// branch alone carries the light load; the heavy load needs the boost branch.

`timescale 1ns/1ps

module boost_rule_tb;

    // Thresholds and steps, in volts
    localparam real    PG_TRIP      = 1.920;
    localparam real    REG_TRIP     = 1.986;
    localparam real    MIDPOINT     = 0.5 * (PG_TRIP + REG_TRIP);
    localparam real    REG_STEP     = 0.006;   // regulation branch pulse
    localparam real    BOOST_STEP   = 0.030;   // boost branch pulse near 2 V at ff
    localparam real    LIGHT_DROOP  = 0.004;   // load per period
    localparam real    HEAVY_DROOP  = 0.010;
    localparam integer PERIODS      = 500;
    localparam integer MEAN_PERIODS = 200;     // closing periods averaged

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp_reg = 1'b0;
    logic cmp_pg = 1'b0;
    logic gclk_reg, gclk_boost, cmp_clk, pgood, run;
    real  vout = 0.0;
    real  droop = LIGHT_DROOP;

    integer failures = 0;

    milbo_sequencer dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .cmp_reg    (cmp_reg),
        .cmp_pg     (cmp_pg),
        .cmp_ov     (1'b0),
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

    // Pump and load
    always @(posedge gclk_reg)   vout = vout + REG_STEP;
    always @(posedge gclk_boost) vout = vout + BOOST_STEP;
    always @(negedge clk) if (vout > droop) vout = vout - droop;

    // ------------------------------------------------------------------------------
    // Rule and counts
    // ------------------------------------------------------------------------------
    // A boost pulse on a high power-good decision needs three requests counted
    // since the first high power-good decision or the last high regulation
    // decision, so it comes with the fourth.

    bit     armed_seen = 1'b0;
    integer counted = 0;
    bit     seen_reg = 1'b0;

    integer wake_boosts = 0;    // before the first high power-good decision
    integer early_boosts = 0;   // on a high power-good decision before the fourth request
    integer late_boosts = 0;    // on the fourth request or later, up to the first high regulation decision
    integer join_boosts = 0;    // on a high power-good decision, whole run
    integer rule_errors = 0;
    integer periods = 0;
    real    vout_sum = 0.0;

    always @(posedge clk) begin : rule
        logic running;
        logic reg_high;
        logic pg_high;
        logic request;
        logic expected;
        bit   armed_before;
        integer counted_before;
        running        = run;
        reg_high       = cmp_reg;
        pg_high        = cmp_pg;
        request        = running && !reg_high;
        armed_before   = armed_seen;
        counted_before = counted;
        expected       = request && (!pg_high || (armed_before && counted_before >= 3));

        if (running) begin
            if (!armed_before || reg_high) counted = 0;
            else if (counted < 3)          counted = counted + 1;
            if (pg_high)  armed_seen = 1'b1;
            if (reg_high) seen_reg = 1'b1;
        end

        #1;
        if (gclk_boost !== expected) rule_errors = rule_errors + 1;
        if (gclk_boost === 1'b1) begin
            if (!armed_seen) begin
                wake_boosts = wake_boosts + 1;
            end else if (pg_high) begin
                join_boosts = join_boosts + 1;
                if (!armed_before || counted_before < 3) early_boosts = early_boosts + 1;
                else if (!seen_reg)                      late_boosts = late_boosts + 1;
            end
        end

        periods = periods + 1;
        if (periods > PERIODS - MEAN_PERIODS) vout_sum = vout_sum + vout;
    end

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    task automatic check(input string name, input bit pass, input string detail);
        if (!pass) begin
            failures = failures + 1;
            $display("miss: %s: %s", name, detail);
        end
    endtask

    // Reset mid low phase, wake from 0 V and run PERIODS periods
    task automatic ramp(input real load);
        @(negedge clk);
        #5;
        rst_n        = 1'b0;
        vout         = 0.0;
        droop        = load;
        cmp_reg      = 1'b0;
        cmp_pg       = 1'b0;
        armed_seen   = 1'b0;
        counted      = 0;
        seen_reg     = 1'b0;
        wake_boosts  = 0;
        early_boosts = 0;
        late_boosts  = 0;
        join_boosts  = 0;
        rule_errors  = 0;
        periods      = 0;
        vout_sum     = 0.0;
        @(negedge clk);
        #5 rst_n = 1'b1;
        wait (periods == PERIODS);
        #1;
    endtask

    task automatic report(input string name);
        real mean_v;
        mean_v = vout_sum / MEAN_PERIODS;
        check({name, " wake"}, wake_boosts > 0, "no boost pulse during wake-up");
        check({name, " early"}, early_boosts == 0,
              $sformatf("%0d boost pulses on a high power-good decision before the fourth request", early_boosts));
        check({name, " rule"}, rule_errors == 0, $sformatf("%0d edges against the boost rule", rule_errors));
        check({name, " trip"}, seen_reg, "no high regulation decision");
        check({name, " pgood"}, pgood === 1'b1, "PGOOD not high at the end");
        check({name, " mean"}, mean_v > MIDPOINT,
              $sformatf("mean VOUT %.3f V at or below the midpoint of the trips", mean_v));
        $display("%s_wake_boosts = %0d", name, wake_boosts);
        $display("%s_early_boosts = %0d", name, early_boosts);
        $display("%s_late_boosts = %0d", name, late_boosts);
        $display("%s_join_boosts = %0d", name, join_boosts);
        $display("%s_rule_errors = %0d", name, rule_errors);
        $display("%s_mean_v = %.4f", name, mean_v);
    endtask

    initial begin
        ramp(LIGHT_DROOP);
        report("light");

        // Only the boost branch joining on requests holds the regulation trip
        ramp(HEAVY_DROOP);
        report("heavy");
        check("heavy joins", join_boosts > 0, "no boost pulse on a high power-good decision");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
