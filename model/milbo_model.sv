// ==============================================================================
// milbo_model.sv  --  Real-number model of the Milbo charge pump
// ==============================================================================

`timescale 1ns/1ps

module milbo_model (
    input  logic CLK,
    input  logic EN,
    input  real  VREF,
    output real  VOUT,
    output logic PGOOD
);

    localparam real STEP_NS = 0.25;

    // Settings, SI units
    real vopen_reg;
    real rout_reg;
    real vopen_boost;
    real rout_boost;
    real c_pump_reg;
    real c_pump_boost;
    real tau_reg;
    real tau_boost;
    real v_empty;
    real v_disabled;
    real t_disabled;
    real t_rest;
    real start_at_rest;
    real c_out;
    real c_load;
    real i_load;
    real r_divider;
    real ratio_reg;
    real ratio_pg;
    real ratio_ov;
    real r_discharge;
    real t_reset;
    real vref_present;
    real vref_high;
    real t_clock_missing;

    logic rail_up = 1'b0;
    logic reference_ok = 1'b0;
    logic clock_missing = 1'b0;
    real  clock_edge_ns = 0.0;
    logic rst_n;
    logic clk_seq;
    logic dis;
    logic cmp_reg = 1'b0;
    logic cmp_pg = 1'b0;
    logic cmp_ov = 1'b0;
    logic cmp_stop;
    logic gclk_reg;
    logic gclk_boost;
    logic cmp_clk;
    logic pgood_seq;
    logic run;

    // Node state between integration points
    real  last_ns = 0.0;
    logic reg_on = 1'b0;
    logic boost_on = 1'b0;
    logic discharge_on = 1'b0;
    logic reg_pumping = 1'b0;
    logic boost_pumping = 1'b0;
    real  inner_reg;
    real  inner_boost;
    real  disabled_ns = 0.0;

    initial VOUT = 0.0;

    // ------------------------------------------------------------------------------
    // Settings from plusargs
    // ------------------------------------------------------------------------------

    function automatic real setting(input string name);
        string text;
        string rest;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "milbo_model: +%s=VALUE is required", name);
        if ($sscanf(text, "%g", value) != 1 || $sscanf(text, "%g%s", value, rest) == 2)
            $fatal(1, "milbo_model: +%s=%s is not a number in SI units", name, text);
        if (value != value || value > 1e30 || value < -1e30)
            $fatal(1, "milbo_model: +%s=%s is not finite", name, text);
        return value;
    endfunction

    initial begin
        vopen_reg   = setting("milbo_vopen_reg");
        rout_reg    = setting("milbo_rout_reg");
        vopen_boost = setting("milbo_vopen_boost");
        rout_boost  = setting("milbo_rout_boost");
        c_pump_reg   = setting("milbo_c_pump_reg");
        c_pump_boost = setting("milbo_c_pump_boost");
        tau_reg     = setting("milbo_tau_reg");
        tau_boost   = setting("milbo_tau_boost");
        v_empty     = setting("milbo_v_empty");
        v_disabled  = setting("milbo_v_disabled");
        t_disabled  = setting("milbo_t_disabled");
        t_rest      = setting("milbo_t_rest");
        start_at_rest = setting("milbo_start_at_rest");
        c_out       = setting("milbo_c_out");
        c_load      = setting("milbo_c_load");
        i_load      = setting("milbo_i_load");
        r_divider   = setting("milbo_r_divider");
        ratio_reg   = setting("milbo_ratio_reg");
        ratio_pg    = setting("milbo_ratio_pg");
        ratio_ov    = setting("milbo_ratio_ov");
        r_discharge = setting("milbo_r_discharge");
        t_reset     = setting("milbo_t_reset");
        vref_present    = setting("milbo_vref_present");
        vref_high       = setting("milbo_vref_high");
        t_clock_missing = setting("milbo_t_clock_missing");

        if (!(rout_reg > 0 && rout_boost > 0 && r_divider > 0 && r_discharge > 0))
            $fatal(1, "milbo_model: every resistance must be positive");
        if (!(c_out > 0 && c_load >= 0 && i_load >= 0 && t_reset >= 0))
            $fatal(1, "milbo_model: c_out must be positive, c_load, i_load and t_reset not negative");
        if (!(c_pump_reg >= 0 && c_pump_boost >= 0))
            $fatal(1, "milbo_model: pump charge capacitances must not be negative");
        if (!(tau_reg > 0 && tau_boost > 0))
            $fatal(1, "milbo_model: inner time constants must be positive");
        if (!(v_empty <= 0 && v_disabled >= v_empty))
            $fatal(1, "milbo_model: v_empty must not be positive, v_disabled not below it");
        if (!(t_disabled > 0 && t_rest > t_disabled))
            $fatal(1, "milbo_model: t_disabled must be positive and t_rest after it");
        if (!(start_at_rest == 0 || start_at_rest == 1))
            $fatal(1, "milbo_model: +milbo_start_at_rest must be 0 (empty pump) or 1 (at rest)");
        if (!(vref_present > 0 && vref_high > vref_present && t_clock_missing > 0))
            $fatal(1, "milbo_model: the reference window must be ordered and positive, the clock time-out positive");
        if (!(ratio_reg > 0 && ratio_reg < 1 && ratio_pg > 0 && ratio_pg < 1 && ratio_ov > 0 && ratio_ov < 1))
            $fatal(1, "milbo_model: divider ratios must lie between 0 and 1");

        // Empty pump as VDD rises, or the disabled operating point
        inner_reg   = (start_at_rest == 1) ? 0.0 : v_empty;
        inner_boost = inner_reg;
    end

    // ------------------------------------------------------------------------------
    // Always-on gates and switched rail
    // ------------------------------------------------------------------------------

    // always_comb runs once after every flop waits, so rst_n falls from X
    // at time zero and the RTL flops see their reset edge
    always_comb rst_n   = EN & rail_up & reference_ok & ~clock_missing;
    always_comb clk_seq = CLK & EN & rail_up;

    assign dis   = ~EN;
    // An over-voltage decision stops both branches as a high regulation
    // decision does; the sequencer qualifies it for PGOOD
    assign PGOOD    = rst_n & pgood_seq;
    assign cmp_stop = cmp_reg | cmp_ov;

    // Rail up t_reset after EN rises, down at once with EN
    always @(negedge EN) rail_up = 1'b0;

    always @(posedge EN) begin : rail_start
        fork : rail_wait
            #(1e9 * t_reset) rail_up = 1'b1;
            @(negedge EN);
        join_any
        disable rail_wait;
    end

    // ------------------------------------------------------------------------------
    // Reference check and clock monitor
    // ------------------------------------------------------------------------------
    // VREF outside its window, or no CLK edge for t_clock_missing, holds the
    // sequencer in reset and PGOOD low. An unknown VREF reads as outside.
    always @(CLK) clock_edge_ns = $realtime;

    // Both wait while EN is low, when the reset holds the sequencer anyway
    always begin : monitors
        reference_ok  = VREF > vref_present && VREF < vref_high;
        clock_missing = EN && ($realtime - clock_edge_ns > 1e9 * t_clock_missing);
        if (EN) #(STEP_NS);
        else @(posedge EN);
    end

    // ------------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------------

    milbo_sequencer sequencer (
        .clk        (clk_seq),
        .rst_n      (rst_n),
        .cmp_reg    (cmp_stop),
        .cmp_pg     (cmp_pg),
        .cmp_ov     (cmp_ov),
        .gclk_reg   (gclk_reg),
        .gclk_boost (gclk_boost),
        .cmp_clk    (cmp_clk),
        .pgood      (pgood_seq),
        .run        (run)
    );

    // ------------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------------

    // An unknown tap or reference gives an unknown decision, not a low one
    function automatic logic decide(input real tap, input real reference);
        if (tap != tap || reference != reference) return 1'bx;
        return tap > reference;
    endfunction

    always @(posedge cmp_clk or negedge EN) begin
        if (!EN) begin
            cmp_reg <= 1'b0;
            cmp_pg  <= 1'b0;
            cmp_ov  <= 1'b0;
        end else begin
            advance();
            cmp_reg <= decide(VOUT * ratio_reg, VREF);
            cmp_pg  <= decide(VOUT * ratio_pg,  VREF);
            cmp_ov  <= decide(VOUT * ratio_ov,  VREF);
        end
    end

    // ------------------------------------------------------------------------------
    // Output node
    // ------------------------------------------------------------------------------
    // Each branch is a Thevenin source that conducts only while its gated clock
    // is high, for half of a passed period, so it carries twice its mean current.
    // Its pumped nodes hold a charge that the inner level s_b stands for, in
    // volts of VOUT at which the running branch would hold it: 0 at the
    // disabled operating point, v_empty for an empty pump. Throughout a period
    // in which its gated clock passes (on_b), the level follows VOUT and the
    // branch's pump charge c_pump_b moves with it:
    //   i_b = 2 max(0, Vopen_b - VOUT) / Rout_b
    //   tau_b ds_b/dt = on_b (VOUT - s_b)
    //   (c_out + c_load) dVOUT/dt = i_reg + i_boost - sum_b on_b c_pump_b (VOUT - s_b) / tau_b
    //       - i_load - VOUT/r_divider - DIS VOUT/r_discharge
    // A level above VOUT shares its charge with VOUT at once when its branch
    // runs, as the nodes next to the output do within the first periods after
    // a disable. While DIS is high the transfer cells drain the pumped nodes
    // into VOUT at 0 V, first at once and then as a chain of diodes in weak
    // inversion, whose current falls tenfold for each fixed drop, so that the
    // drop grows with the logarithm of the time t since EN fell. Each level
    // is held at or below
    //   s_max(t) = v_disabled                                          t <= t_disabled
    //   s_max(t) = v_disabled ln(t_rest / t) / ln(t_rest / t_disabled)  t_disabled < t < t_rest
    //   s_max(t) = 0, rest                                             t >= t_rest
    // An empty pump stays empty. Each step takes the exact exponential
    // solution for VOUT with the levels held, then moves the levels towards
    // the step's mean VOUT. While neither branch runs the solution is exact
    // over any span, so a disabled macro takes long steps.
    //
    // on_b spans the whole period, not only the high half, so that over a
    // period the node follows the fitted equations. With the pump charge in
    // the high half alone, the load would drain the bare output in the low
    // half and weigh more than in the fit.

    function automatic real disabled_level(input real off_ns);
        real off;
        off = 1e-9 * off_ns;
        if (off <= t_disabled) return v_disabled;
        if (off >= t_rest) return 0.0;
        return v_disabled * $ln(t_rest / off) / $ln(t_rest / t_disabled);
    endfunction

    task automatic advance();
        real  span_ns;
        real  ceiling;
        real  g_reg;
        real  g_boost;
        real  g_dis;
        real  g_inner_reg;
        real  g_inner_boost;
        real  source;
        real  conductance;
        real  settle;
        real  vout_start;
        real  vout_mean;
        while (last_ns < $realtime) begin
            span_ns = $realtime - last_ns;
            if (span_ns > STEP_NS && (reg_on || boost_on || reg_pumping || boost_pumping)) span_ns = STEP_NS;
            last_ns = last_ns + span_ns;

            // Unknown switch states leave the node unknown
            if ((^{reg_on, boost_on, discharge_on}) === 1'bx) begin
                VOUT = 0.0 / 0.0;
                continue;
            end

            // Charge of a level above VOUT
            if (reg_pumping && inner_reg > VOUT) begin
                VOUT = ((c_out + c_load) * VOUT + c_pump_reg * inner_reg) / (c_out + c_load + c_pump_reg);
                inner_reg = VOUT;
            end
            if (boost_pumping && inner_boost > VOUT) begin
                VOUT = ((c_out + c_load) * VOUT + c_pump_boost * inner_boost) / (c_out + c_load + c_pump_boost);
                inner_boost = VOUT;
            end

            // Branch sources and pump charge
            g_reg   = (reg_on   && VOUT < vopen_reg)   ? 2.0 / rout_reg   : 0.0;
            g_boost = (boost_on && VOUT < vopen_boost) ? 2.0 / rout_boost : 0.0;
            g_dis   = discharge_on ? 1.0 / r_discharge : 0.0;
            g_inner_reg   = reg_pumping   ? c_pump_reg / tau_reg     : 0.0;
            g_inner_boost = boost_pumping ? c_pump_boost / tau_boost : 0.0;

            // Node equation: C dV/dt = source - conductance V
            source      = g_reg * vopen_reg + g_boost * vopen_boost - i_load
                        + g_inner_reg * inner_reg + g_inner_boost * inner_boost;
            conductance = g_reg + g_boost + 1.0 / r_divider + g_dis + g_inner_reg + g_inner_boost;
            settle      = source / conductance;
            vout_start  = VOUT;
            VOUT = settle + (VOUT - settle) * $exp(-conductance * 1e-9 * span_ns / (c_out + c_load));

            // Load sink stops at ground
            if (VOUT < 0.0) VOUT = 0.0;

            // Inner levels
            vout_mean = 0.5 * (vout_start + VOUT);
            if (reg_pumping)
                inner_reg = vout_mean + (inner_reg - vout_mean) * $exp(-1e-9 * span_ns / tau_reg);
            if (boost_pumping)
                inner_boost = vout_mean + (inner_boost - vout_mean) * $exp(-1e-9 * span_ns / tau_boost);
            if (discharge_on) begin
                ceiling = disabled_level(last_ns - disabled_ns);
                if (inner_reg > ceiling) inner_reg = ceiling;
                if (inner_boost > ceiling) inner_boost = ceiling;
            end
        end
    endtask

    // Integrate up to every switching edge, then take the new switch states
    always @(gclk_reg or gclk_boost or dis) begin
        advance();
        reg_on       = gclk_reg;
        boost_on     = gclk_boost;
        discharge_on = dis;
    end

    // Pumping periods: cleared at each sequencer clock edge and set by a gated
    // clock edge. The set is nonblocking, so it wins over the clear of the
    // same edge in either order.
    always @(posedge clk_seq or negedge EN) begin
        advance();
        reg_pumping   = 1'b0;
        boost_pumping = 1'b0;
    end

    always @(posedge gclk_reg) begin
        advance();
        reg_pumping <= 1'b1;
    end

    always @(posedge gclk_boost) begin
        advance();
        boost_pumping <= 1'b1;
    end

    always @(posedge dis) disabled_ns = $realtime;

    // Fixed step between edges; while EN is low, a fiftieth of the time since
    // the disable, up to the rise of EN
    always begin : fixed_step
        if (EN) #(STEP_NS);
        else begin
            fork : disabled_wait
                #(($realtime - disabled_ns > 50.0 * STEP_NS) ? ($realtime - disabled_ns) / 50.0 : STEP_NS);
                @(posedge EN);
            join_any
            disable disabled_wait;
        end
        advance();
        reg_on       = gclk_reg;
        boost_on     = gclk_boost;
        discharge_on = dis;
    end

endmodule
