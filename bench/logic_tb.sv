// ==============================================================================
// logic_tb.sv  --  Self-checking sequencer bench around the model
// ==============================================================================
// The pump settings come from bench/logic.tcl. They are stimulus chosen to
// exercise the logic (a strong, a weak and a loaded pump), not fitted values,
// so the times printed here are no figures of the macro.

`timescale 1ns/1ps

module logic_tb;

    // Band and limits of the specification
    localparam real BAND_LOW      = 1.88;
    localparam real BAND_HIGH     = 2.12;
    localparam real OFF_LEVEL     = 0.1;
    localparam real WAKE_LIMIT_NS = 6000.0;
    localparam real OFF_LIMIT_NS  = 1000.0;

    // PGOOD falls at most 90 ns after VOUT crosses the power-good trip: the
    // first low decision within a period, the fourth three periods later and
    // the flop half a period after it
    localparam real PG_FALL_LIMIT_NS = 100.0;
    localparam real STUCK_NS         = 2000.0;

    // VREF steps: 0.3 V reads high and 1.0 V low for any VOUT from 1 to 3.2 V
    localparam real VREF_NOMINAL = 0.6;
    localparam real VREF_HIGH    = 0.3;
    localparam real VREF_LOW     = 1.0;
    localparam real VREF_REQUEST = 0.612;
    localparam real VREF_FAULT   = 1.2;

    logic  CLK;
    logic  EN = 1'b0;
    real   VREF = VREF_NOMINAL;
    real   VOUT;
    logic  PGOOD;

    bit    clock_on = 1'b1;
    string pump = "pump";
    integer failures = 0;

    milbo_model dut (.*);
    milbo_clock clock (.run(clock_on), .CLK(CLK));

    // ------------------------------------------------------------------------------
    // Clock and reporting
    // ------------------------------------------------------------------------------

    task automatic verdict(input string name, input bit pass, input string detail);
        $display("%s %s %s: %s", pass ? "PASS" : "FAIL", pump, name, detail);
        if (!pass) failures = failures + 1;
    endtask

    function automatic string choose(input bit condition, input string when_true, input string when_false);
        if (condition) return when_true;
        return when_false;
    endfunction

    function automatic bit in_band(input real value);
        return value >= BAND_LOW && value <= BAND_HIGH;
    endfunction

    // ------------------------------------------------------------------------------
    // Monitors over the whole run
    // ------------------------------------------------------------------------------

    integer off_pulses = 0;
    integer off_pgood = 0;
    integer unknown_samples = 0;
    integer decisions_taken = 0;

    always @(posedge dut.gclk_reg or posedge dut.gclk_boost) if (EN !== 1'b1) off_pulses = off_pulses + 1;

    // PGOOD settles a delta after EN, so look just after each change
    always @(PGOOD or EN) begin
        #0.001;
        if (EN !== 1'b1 && PGOOD !== 1'b0) off_pgood = off_pgood + 1;
    end

    always @(CLK) begin
        #1;
        if ((^{PGOOD, dut.gclk_reg, dut.gclk_boost, dut.cmp_clk, dut.run, dut.pgood_seq}) === 1'bx || VOUT != VOUT)
            unknown_samples = unknown_samples + 1;
    end

    always @(posedge dut.cmp_clk) decisions_taken = decisions_taken + 1;

    integer pgood_edges = 0;
    integer over_decisions = 0;
    always @(PGOOD) pgood_edges = pgood_edges + 1;
    always @(posedge dut.clk_seq) if (dut.cmp_ov === 1'b1) over_decisions = over_decisions + 1;

    integer reg_pulses = 0;
    integer boost_pulses = 0;
    always @(posedge dut.gclk_reg)   reg_pulses = reg_pulses + 1;
    always @(posedge dut.gclk_boost) boost_pulses = boost_pulses + 1;

    // ------------------------------------------------------------------------------
    // Reference sequencer
    // ------------------------------------------------------------------------------
    // The decisions that a clock edge reads are taken 2 ns after the falling
    // edge before it, because the comparators decide on that falling edge and
    // the flops change on the rising one.

    logic   run_seen = 1'b0;
    logic   reg_seen = 1'b0;
    logic   pg_seen = 1'b0;
    logic   ov_seen = 1'b0;

    bit     armed = 1'b0;            // a high power-good decision since reset
    integer requests = 0;            // consecutive low regulation decisions since then
    logic   pgood_expected = 1'b0;
    integer against = 0;             // consecutive decisions against pgood_expected
    bit     over = 1'b0;             // a high over-voltage decision since the last high regulation one
    integer good_run = 0;            // consecutive high power-good decisions with over clear
    integer low_run = 0;             // consecutive low power-good decisions
    bit     over_fall = 1'b0;        // the edge's decision was a second over-voltage one

    integer pulse_errors = 0;
    integer boost_errors = 0;
    integer pgood_errors = 0;
    real    pulse_error_ns = -1.0;
    real    boost_error_ns = -1.0;
    real    pgood_error_ns = -1.0;
    integer boost_joins = 0;         // boost pulses with a high power-good decision
    string  rise_runs = "";
    string  fall_runs = "";
    bit     rise_ok = 1'b1;
    bit     fall_ok = 1'b1;

    // Boost rule of the present enable
    bit     first_pg = 1'b0;
    bit     first_reg = 1'b0;
    integer wake_boosts = 0;
    integer early_boosts = 0;        // on a high power-good decision before the fourth request
    integer window_boosts = 0;       // on the fourth request or later
    integer window_low_pg = 0;       // on a low power-good decision, which calls the boost
    integer window_edges = 0;

    always @(negedge dut.clk_seq) begin
        #2;
        run_seen = dut.run;
        // The sequencer sees the regulation decision and the over-voltage
        // decision together: either stops both branches
        reg_seen = dut.cmp_stop;
        pg_seen  = dut.cmp_pg;
        ov_seen  = dut.cmp_ov;
    end

    always @(negedge dut.rst_n) begin
        run_seen       = 1'b0;
        reg_seen       = 1'b0;
        pg_seen        = 1'b0;
        ov_seen        = 1'b0;
        armed          = 1'b0;
        requests       = 0;
        pgood_expected = 1'b0;
        against        = 0;
        over           = 1'b0;
        good_run       = 0;
        low_run        = 0;
    end

    always @(posedge EN) begin
        first_pg      = 1'b0;
        first_reg     = 1'b0;
        wake_boosts   = 0;
        early_boosts  = 0;
        window_boosts = 0;
        window_low_pg = 0;
        window_edges  = 0;
    end

    always @(posedge dut.clk_seq) begin : reference
        logic running;
        logic reg_high;
        logic pg_high;
        logic ov_high;
        logic pgood_before;
        logic expect_reg;
        logic expect_boost;
        bit   early;
        running      = run_seen;
        reg_high     = reg_seen;
        pg_high      = pg_seen;
        ov_high      = ov_seen;
        pgood_before = PGOOD;

        // One regulation pulse for each low decision; boost on a low
        // power-good decision or on the fourth request once armed
        expect_reg   = running && !reg_high;
        expect_boost = expect_reg && (!pg_high || (armed && requests >= 3));
        early        = !armed || requests < 3;

        // Requests are counted from the edge after the first high power-good
        // decision, as the streak is held at 0 until armed is set
        if (running) begin
            if (reg_high || !armed) requests = 0;
            else                    requests = requests + 1;
            if (pg_high) armed = 1'b1;

            // Power good falls on a second over-voltage decision with no high
            // regulation decision between, and otherwise flips on the fourth
            // decision against it. While over is set no decision counts for
            // a rise; over clears on a high regulation decision, which is a
            // high stop input with the over-voltage decision low.
            over_fall = pgood_expected && ov_high && over;
            over      = ov_high || (over && !reg_high);
            if (over_fall) begin
                pgood_expected = 1'b0;
                against        = 0;
            end else if (pgood_expected ? pg_high : !(pg_high && !over)) begin
                against = 0;
            end else begin
                against = against + 1;
                if (against == 4) begin
                    pgood_expected = !pgood_expected;
                    against        = 0;
                end
            end
            good_run = (pg_high && !over) ? good_run + 1 : 0;
            low_run  = pg_high ? 0 : low_run + 1;

            if (pg_high)  first_pg  = 1'b1;
            if (reg_high) first_reg = 1'b1;
        end

        #1;
        if (dut.gclk_reg !== expect_reg) begin
            pulse_errors = pulse_errors + 1;
            if (pulse_error_ns < 0.0) pulse_error_ns = $realtime;
        end
        if (dut.gclk_boost !== expect_boost) begin
            boost_errors = boost_errors + 1;
            if (boost_error_ns < 0.0) boost_error_ns = $realtime;
        end
        if (PGOOD !== (EN & pgood_expected)) begin
            pgood_errors = pgood_errors + 1;
            if (pgood_error_ns < 0.0) pgood_error_ns = $realtime;
        end
        if (dut.gclk_boost === 1'b1 && running && pg_high) boost_joins = boost_joins + 1;

        // Boost pulses between the first high power-good and regulation decisions
        if (first_pg && !first_reg) begin
            window_edges = window_edges + 1;
            if (dut.gclk_boost === 1'b1 && pg_high && early)  early_boosts  = early_boosts + 1;
            if (dut.gclk_boost === 1'b1 && pg_high && !early) window_boosts = window_boosts + 1;
            if (dut.gclk_boost === 1'b1 && !pg_high)          window_low_pg = window_low_pg + 1;
        end else if (!first_pg && dut.gclk_boost === 1'b1) begin
            wake_boosts = wake_boosts + 1;
        end

        // Decisions behind each power-good edge
        if (EN === 1'b1 && pgood_before === 1'b0 && PGOOD === 1'b1) begin
            rise_runs = $sformatf("%s %0d", rise_runs, good_run);
            if (good_run != 4) rise_ok = 1'b0;
        end
        if (EN === 1'b1 && dut.rst_n === 1'b1 && pgood_before === 1'b1 && PGOOD === 1'b0) begin
            fall_runs = {fall_runs, choose(over_fall, " ov", $sformatf(" %0d", low_run))};
            if (!over_fall && low_run != 4) fall_ok = 1'b0;
        end
    end

    // ------------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------------

    // Wait for PGOOD high and VOUT in the band; the wake time in ns, or -1
    task automatic wake(input real limit_ns, output real wake_ns);
        real start_ns;
        start_ns = $realtime;
        wake_ns  = -1.0;
        while ($realtime - start_ns < limit_ns) begin
            #1;
            if (PGOOD === 1'b1 && in_band(VOUT)) begin
                wake_ns = $realtime - start_ns;
                break;
            end
        end
    endtask

    // VOUT range and mean, and PGOOD, over a span
    task automatic watch(input real span_ns, output real low_v, output real high_v, output real mean_v,
                         output bit pgood_held);
        real    start_ns;
        real    sum_v;
        integer count;
        start_ns   = $realtime;
        low_v      = VOUT;
        high_v     = VOUT;
        sum_v      = 0.0;
        count      = 0;
        pgood_held = 1'b1;
        while ($realtime - start_ns < span_ns) begin
            #0.25;
            if (VOUT < low_v)  low_v  = VOUT;
            if (VOUT > high_v) high_v = VOUT;
            sum_v = sum_v + VOUT;
            count = count + 1;
            if (PGOOD !== 1'b1) pgood_held = 1'b0;
        end
        mean_v = sum_v / count;
    endtask

    // Whether PGOOD is ever high over a span, and the highest VOUT
    task automatic watch_low(input real span_ns, output bit pgood_seen, output real high_v);
        real start_ns;
        start_ns   = $realtime;
        pgood_seen = 1'b0;
        high_v     = VOUT;
        while ($realtime - start_ns < span_ns) begin
            #0.25;
            if (PGOOD !== 1'b0) pgood_seen = 1'b1;
            if (VOUT > high_v)  high_v = VOUT;
        end
    endtask

    // Settled VOUT of the regulation branch alone, pumping every period
    function automatic real regulation_branch_v();
        return (dut.vopen_reg / dut.rout_reg - dut.i_load) / (1.0 / dut.rout_reg + 1.0 / dut.r_divider);
    endfunction

    // One decision per comparator sample, set by VREF; PGOOD after each edge
    // The over-voltage decision is held low meanwhile: a VREF step that reads
    // high on the power-good tap also reads high on the over-voltage tap, and
    // the pattern tests the power-good count alone
    task automatic decisions(input string pattern, output string trace);
        trace = "";
        force dut.cmp_ov = 1'b0;
        @(posedge dut.cmp_clk);
        #2;
        for (int index = 0; index < pattern.len(); index++) begin
            VREF = (pattern[index] == "L") ? VREF_LOW : VREF_HIGH;
            @(posedge dut.cmp_clk);
            @(posedge dut.clk_seq);
            #1;
            trace = {trace, (PGOOD === 1'b1) ? "1" : (PGOOD === 1'b0) ? "0" : "x"};
        end
        VREF = VREF_NOMINAL;
        release dut.cmp_ov;
    endtask

    real en_fall_ns = 0.0;

    // EN low: PGOOD at once, VOUT below OFF_LEVEL; the time in ns, or -1
    task automatic disable_macro(output bit pgood_low, output bit discharging, output real off_ns);
        real start_ns;
        real start_v;
        // Mid low phase, away from every clock edge
        @(negedge CLK);
        #5 EN = 1'b0;
        start_ns   = $realtime;
        start_v    = VOUT;
        en_fall_ns = start_ns;
        #0.01;
        pgood_low = (PGOOD === 1'b0) && (dut.dis === 1'b1);
        #1;
        discharging = VOUT < start_v;
        off_ns = -1.0;
        while ($realtime - start_ns < OFF_LIMIT_NS) begin
            if (VOUT < OFF_LEVEL) begin
                off_ns = $realtime - start_ns;
                break;
            end
            #0.25;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Sequence of checks
    // ------------------------------------------------------------------------------

    initial begin : checks
        real   wake_ns;
        real   low_v;
        real   high_v;
        real   mean_v;
        real   stop_v;
        real   fall_v;
        real   load_before;
        real   out_of_band_ns;
        real   reg_trip_v;
        real   pg_trip_v;
        real   branch_v;
        bit    branch_short;
        real   off_ns;
        bit    held;
        bit    pgood_low;
        bit    discharging;
        bit    pass;
        string trace;
        integer decisions_before;
        integer unknown_before;
        integer joins_before;
        integer joins_request;
        integer joins_regulation;
        integer pulses_before;
        integer pulses;
        bit    pgood_seen;
        real   stop_ns;
        real   fall_ns;
        real   cross_ns;
        real   below_band_ns;
        integer edges_before;
        integer edges;
        integer over_before;

        void'($value$plusargs("logic_pump=%s", pump));

        // The model reads its settings at time 0
        #1;
        reg_trip_v   = VREF_NOMINAL / dut.ratio_reg;
        pg_trip_v    = VREF_NOMINAL / dut.ratio_pg;
        branch_v     = regulation_branch_v();
        branch_short = branch_v < reg_trip_v;
        $display("info %s regulation_branch: settles alone at %.3f V, %s the regulation trip at %.3f V",
                 pump, branch_v, choose(branch_short, "below", "above"), reg_trip_v);

        // Off: CLK runs, EN low
        #1000;
        verdict("enable", off_pulses == 0 && off_pgood == 0 && VOUT < 1e-3 && dut.run === 1'b0,
                $sformatf("EN low for 1 us with CLK running, %0d pump pulses, VOUT %.4f V", off_pulses, VOUT));

        // EN pulse of 15 ns
        unknown_before = unknown_samples;
        EN = 1'b1;
        #15 EN = 1'b0;
        #600;
        verdict("en_pulse", off_pulses == 0 && off_pgood == 0 && VOUT < 1e-3 && unknown_samples == unknown_before
                && dut.rail_up === 1'b0 && dut.rst_n === 1'b0 && dut.run === 1'b0 && dut.pgood_seq === 1'b0,
                $sformatf("15 ns EN pulse, VOUT %.4f V and the sequencer in reset 600 ns later", VOUT));

        // Wake-up, EN at 2 us
        #(2000 - $realtime);
        EN = 1'b1;
        wake(WAKE_LIMIT_NS, wake_ns);
        verdict("wake", wake_ns > 0.0,
                choose(wake_ns > 0.0, $sformatf("PGOOD high and VOUT in the band %.3f us after EN", 1e-3 * wake_ns),
                       "PGOOD or VOUT not there within 6 us"));
        #1000;
        verdict("boost_rule", early_boosts == 0 && first_reg && window_edges > 0 && wake_boosts > 0,
                $sformatf("%0d boost pulses before the first high power-good decision; %s, %0d periods, %0d pulses on a high power-good decision before the fourth request, %0d from it and %0d on a low one",
                          wake_boosts, choose(first_reg, "up to the first high regulation decision", "no high regulation decision"),
                          window_edges, early_boosts, window_boosts, window_low_pg));

        // Regulation
        joins_before = boost_joins;
        watch(2000, low_v, high_v, mean_v, held);
        joins_regulation = boost_joins - joins_before;
        verdict("regulation", held && in_band(low_v) && in_band(high_v),
                $sformatf("VOUT %.4f to %.4f V over 2 us, PGOOD %s", low_v, high_v, choose(held, "high", "not held")));

        // The loop holds the regulation trip, with the boost branch joining on
        // requests where the regulation branch alone falls short
        verdict("regulation_trip", held && mean_v > 0.5 * (reg_trip_v + pg_trip_v) && (!branch_short || joins_regulation > 0),
                $sformatf("mean VOUT %.4f V over 2 us against the trips' midpoint %.4f V, %0d boost pulses on a high power-good decision",
                          mean_v, 0.5 * (reg_trip_v + pg_trip_v), joins_regulation));

        // Regulation threshold above VOUT, power-good threshold below
        joins_before = boost_joins;
        VREF = VREF_REQUEST;
        #1000;
        VREF = VREF_NOMINAL;
        joins_request = boost_joins - joins_before;
        #500;

        // Power good against VREF steps
        decisions("LLLHLLLLHHHLHHHH", trace);
        verdict("pgood_hold", trace.substr(0, 3) == "1111" && trace.substr(8, 11) == "0000",
                $sformatf("PGOOD after three lows then a high %s, after three highs then a low %s",
                          trace.substr(0, 3), trace.substr(8, 11)));
        verdict("pgood_steps", trace.substr(4, 7) == "1110" && trace.substr(12, 15) == "0001",
                $sformatf("PGOOD after four lows %s, after four highs %s", trace.substr(4, 7), trace.substr(12, 15)));
        wake(WAKE_LIMIT_NS, wake_ns);
        verdict("pgood_return", wake_ns > 0.0, "PGOOD high and VOUT in the band again after the VREF steps");
        #500;

        // EN low from regulation
        disable_macro(pgood_low, discharging, off_ns);
        verdict("disable", pgood_low && discharging && off_ns >= 0.0,
                choose(off_ns >= 0.0, $sformatf("PGOOD low and DIS high at once, VOUT below %.1f V %.1f ns after EN fell", OFF_LEVEL, off_ns),
                       $sformatf("PGOOD low %0d, VOUT %.4f V 1 us after EN fell", pgood_low, VOUT)));

        // EN again 300 ns after it fell
        if ($realtime < en_fall_ns + 300.0) #(en_fall_ns + 300.0 - $realtime);
        EN = 1'b1;
        wake(WAKE_LIMIT_NS, wake_ns);
        #1000;
        verdict("re_enable", wake_ns > 0.0 && early_boosts == 0 && window_edges > 0,
                choose(wake_ns > 0.0, $sformatf("woke %.3f us after EN, %0d boost pulses on a high power-good decision before the fourth request", 1e-3 * wake_ns, early_boosts),
                       "PGOOD or VOUT not there within 6 us"));

        // VREF missing at enable: no pulse and PGOOD low until it arrives
        disable_macro(pgood_low, discharging, off_ns);
        #500;
        VREF = 0.0;
        pulses_before = reg_pulses + boost_pulses;
        EN = 1'b1;
        watch_low(1000, pgood_seen, high_v);
        pulses = reg_pulses + boost_pulses - pulses_before;
        pass = !pgood_seen && pulses == 0 && high_v < OFF_LEVEL;
        VREF = VREF_NOMINAL;
        wake(WAKE_LIMIT_NS, wake_ns);
        #1000;
        verdict("late_vref", pass && wake_ns > 0.0,
                $sformatf("VREF at 0 V for 1 us after EN: PGOOD %s, %0d pump pulses, VOUT at most %.4f V; %s",
                          choose(pgood_seen, "rose", "low"), pulses, high_v,
                          choose(wake_ns > 0.0, $sformatf("woke %.3f us after VREF", 1e-3 * wake_ns), "no wake-up after VREF")));

        // VREF stepped above its window in regulation: PGOOD low at once, no
        // new pulse, and regulation again once it returns. A pulse under way
        // ends with its clock phase.
        VREF = VREF_FAULT;
        #0.5;
        pgood_low = PGOOD === 1'b0;
        @(negedge CLK);
        #1;
        pulses_before = reg_pulses + boost_pulses;
        stop_v = VOUT;
        watch_low(1000, pgood_seen, high_v);
        pulses = reg_pulses + boost_pulses - pulses_before;
        pass = pgood_low && !pgood_seen && pulses == 0 && high_v <= stop_v;
        VREF = VREF_NOMINAL;
        wake(WAKE_LIMIT_NS, wake_ns);
        #1000;
        verdict("vref_fault", pass && wake_ns > 0.0,
                $sformatf("VREF at %.1f V for 1 us: PGOOD %s, %0d pump pulses, VOUT at most %.4f V from %.4f V; %s",
                          VREF_FAULT, choose(pgood_low && !pgood_seen, "low within 0.5 ns", "not held low"),
                          pulses, high_v, stop_v,
                          choose(wake_ns > 0.0, "back in regulation", "not back in regulation")));

        // CLK stopped with EN high: PGOOD falls within 1 us, and the macro
        // wakes again when CLK returns
        @(negedge CLK);
        clock_on = 1'b0;
        stop_ns = $realtime;
        stop_v = VOUT;
        #1;
        decisions_before = decisions_taken;
        fall_ns = -1.0;
        while ($realtime - stop_ns < 2000.0) begin
            #1;
            if (fall_ns < 0.0 && PGOOD !== 1'b1) fall_ns = $realtime - stop_ns;
        end
        $display("info %s clock_stop: VOUT %.4f to %.4f V over 2 us with CLK stopped, PGOOD %s",
                 pump, stop_v, VOUT, choose(fall_ns >= 0.0, $sformatf("fell after %.0f ns", fall_ns), "held high"));
        pass = fall_ns >= 0.0 && fall_ns <= 1000.0 && PGOOD === 1'b0 && decisions_taken == decisions_before;
        clock_on = 1'b1;
        wake(WAKE_LIMIT_NS, wake_ns);
        verdict("clock_stop", pass && wake_ns > 0.0,
                $sformatf("PGOOD %s with no decision while CLK is stopped, %s after the clock returns",
                          choose(fall_ns >= 0.0 && fall_ns <= 1000.0, "falls within 1 us", "does not fall within 1 us"),
                          choose(wake_ns > 0.0, "back in regulation", "not back in regulation")));

        // VOUT driven above the band from outside, 15 uA into VOUT for 0.5 us:
        // PGOOD never high with VOUT out of band, and regulation again once
        // the drive ends
        load_before = dut.i_load;
        dut.i_load = -15e-6;
        out_of_band_ns = 0.0;
        high_v = VOUT;
        fall_v = -1.0;
        repeat (500) begin
            #1;
            if (PGOOD === 1'b1 && (VOUT > BAND_HIGH || VOUT < BAND_LOW)) out_of_band_ns = out_of_band_ns + 1.0;
            if (VOUT > high_v) high_v = VOUT;
            if (fall_v < 0.0 && PGOOD !== 1'b1) fall_v = VOUT;
        end
        dut.i_load = load_before;
        wake(WAKE_LIMIT_NS, wake_ns);
        verdict("over_voltage", out_of_band_ns == 0.0 && high_v > BAND_HIGH && fall_v > 0.0 && wake_ns > 0.0,
                $sformatf("VOUT driven to %.4f V: PGOOD %s, out of band with PGOOD high for %.0f ns; %s",
                          high_v, choose(fall_v > 0.0, $sformatf("fell at %.4f V", fall_v), "never fell"), out_of_band_ns,
                          choose(wake_ns > 0.0, "back in regulation", "not back in regulation")));

        // One high over-voltage decision with VOUT in the band: both branches
        // skip a period and PGOOD stays high
        #1000;
        @(posedge dut.cmp_clk);
        #1 force dut.cmp_ov = 1'b1;
        stop_v = VOUT;
        pass = PGOOD === 1'b1;
        over_before = over_decisions;
        @(posedge dut.clk_seq);
        #1 release dut.cmp_ov;
        watch(1000, low_v, high_v, mean_v, held);
        verdict("over_voltage_once", pass && held && in_band(stop_v) && in_band(low_v) && in_band(high_v)
                && over_decisions - over_before == 1,
                $sformatf("%0d high over-voltage decision at VOUT %.4f V: PGOOD %s, VOUT %.4f to %.4f V over the next 1 us",
                          over_decisions - over_before, stop_v, choose(pass && held, "held high", "not held high"), low_v, high_v));

        // Regulation decision stuck low: the over-voltage decisions stop the
        // pump near their trip, and PGOOD either stays high or falls once and
        // stays low
        @(posedge dut.cmp_clk);
        #1 force dut.cmp_reg = 1'b0;
        edges_before = pgood_edges;
        over_before  = over_decisions;
        stop_ns      = $realtime;
        low_v        = VOUT;
        high_v       = VOUT;
        out_of_band_ns = 0.0;
        while ($realtime - stop_ns < STUCK_NS) begin
            #0.25;
            if (VOUT < low_v)  low_v  = VOUT;
            if (VOUT > high_v) high_v = VOUT;
            if (PGOOD === 1'b1 && !in_band(VOUT)) out_of_band_ns = out_of_band_ns + 0.25;
        end
        edges = pgood_edges - edges_before;
        held  = PGOOD === 1'b1;
        pass  = edges <= 1 && out_of_band_ns == 0.0 && in_band(low_v) && in_band(high_v)
                && (edges == 0 ? held : PGOOD === 1'b0);
        $display("info %s regulation_stuck_low: %0d high over-voltage decisions, %0d PGOOD edges in %.0f us, PGOOD %s at the end",
                 pump, over_decisions - over_before, edges, 1e-3 * STUCK_NS, choose(held, "high", "low"));
        @(posedge dut.clk_seq);
        #1 release dut.cmp_reg;
        wake(WAKE_LIMIT_NS, wake_ns);
        verdict("regulation_stuck_low", pass && wake_ns > 0.0,
                $sformatf("VOUT %.4f to %.4f V over %.0f us, %0d PGOOD edges, PGOOD %s; %s",
                          low_v, high_v, 1e-3 * STUCK_NS, edges,
                          choose(edges == 0 && held, "held high", choose(edges == 1 && !held, "fell once and held low", "toggled")),
                          choose(wake_ns > 0.0, "back in regulation once released", "not back in regulation")));

        // Regulation decision stuck high: no pulse, VOUT falls at the load,
        // and PGOOD falls on the fourth low power-good decision
        #1000;
        @(posedge dut.cmp_clk);
        #1 force dut.cmp_reg = 1'b1;
        stop_ns       = $realtime;
        cross_ns      = -1.0;
        fall_ns       = -1.0;
        fall_v        = -1.0;
        below_band_ns = 0.0;
        while ($realtime - stop_ns < 3 * STUCK_NS && fall_ns < 0.0) begin
            #0.25;
            if (cross_ns < 0.0 && VOUT < pg_trip_v) cross_ns = $realtime;
            if (PGOOD !== 1'b1) begin
                fall_ns = $realtime;
                fall_v  = VOUT;
            end
            if (PGOOD === 1'b1 && VOUT < BAND_LOW) below_band_ns = below_band_ns + 0.25;
        end
        $display("info %s regulation_stuck_high: PGOOD fell %.1f ns after VOUT crossed %.3f V, at VOUT %.4f V, %.1f ns high below the band",
                 pump, fall_ns - cross_ns, pg_trip_v, fall_v, below_band_ns);
        pass = cross_ns >= 0.0 && fall_ns >= cross_ns && fall_ns - cross_ns <= PG_FALL_LIMIT_NS;
        @(posedge dut.clk_seq);
        #1 release dut.cmp_reg;
        wake(WAKE_LIMIT_NS, wake_ns);
        verdict("regulation_stuck_high", pass && wake_ns > 0.0,
                $sformatf("PGOOD %s; %s",
                          choose(pass, $sformatf("fell %.1f ns after VOUT crossed the power-good trip", fall_ns - cross_ns),
                                 $sformatf("not low within %.0f ns of VOUT crossing the power-good trip", PG_FALL_LIMIT_NS)),
                          choose(wake_ns > 0.0, "back in regulation once released", "not back in regulation")));

        // Over the whole run
        disable_macro(pgood_low, discharging, off_ns);
        #1000;
        verdict("enable_off", off_pulses == 0 && off_pgood == 0,
                $sformatf("%0d pump pulses and %0d PGOOD highs while EN was low", off_pulses, off_pgood));
        verdict("pulse_skip", pulse_errors == 0,
                choose(pulse_errors == 0, "one regulation pulse for each low regulation decision",
                       $sformatf("%0d edges wrong, the first at %.1f ns", pulse_errors, pulse_error_ns)));
        verdict("boost_join", boost_errors == 0 && joins_request > 0,
                choose(boost_errors == 0, $sformatf("boost on a low power-good decision or the fourth request, %0d joins on requests while VREF was %.3f V, %0d in all",
                                                    joins_request, VREF_REQUEST, boost_joins),
                       $sformatf("%0d edges wrong, the first at %.1f ns", boost_errors, boost_error_ns)));
        verdict("pgood_count", pgood_errors == 0,
                choose(pgood_errors == 0, "PGOOD follows the fourth decision against it and the second over-voltage decision",
                       $sformatf("%0d edges wrong, the first at %.1f ns", pgood_errors, pgood_error_ns)));
        verdict("pgood_up", rise_ok && rise_runs != "",
                $sformatf("rises after high power-good decisions with the over-voltage flag clear:%s", rise_runs));
        verdict("pgood_down", fall_ok && fall_runs != "",
                $sformatf("falls with EN high after low decisions or a second over-voltage decision (ov):%s", fall_runs));
        verdict("known_outputs", unknown_samples == 0,
                $sformatf("%0d samples with an unknown output", unknown_samples));

        $display("regulation_short = %0d", branch_short);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
