// ==============================================================================
// milbo_wake_tb.sv  --  Wake-up of the real-number model
// ==============================================================================

`timescale 1ns/1ps

module milbo_wake_tb;

    localparam real EN_RISE_NS = 200.0;
    // A re-enable follows a disable this long after PGOOD first rises
    localparam real REGULATE_NS = 500.0;
    // A sleep of over 0.2 us stops CLK from 0.1 us after EN falls to 0.1 us
    // before it rises, as a sleeping tile may; the model acts on CLK only
    // while EN is high, and a long sleep then costs a few thousand events
    localparam real CLOCK_IDLE_NS = 100.0;
    localparam real BAND_LOW   = 1.88;
    localparam real BAND_HIGH  = 2.12;

    logic CLK;
    logic EN = 1'b0;
    logic clock_run = 1'b1;
    real  VREF = 0.0;
    real  VOUT;
    logic PGOOD;

    real  stop_ns;
    real  off_ns;
    real  enable_ns = EN_RISE_NS;
    real  pg_rise_ns = -1.0;
    real  entry_ns = EN_RISE_NS;
    real  peak_v = 0.0;
    real  previous_ns = 0.0;
    real  previous_v = 0.0;
    real  wake_ns;

    milbo_model dut (.*);
    milbo_clock clock (.run(clock_run), .CLK(CLK));

    function automatic real setting(input string name);
        string text;
        string rest;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "milbo_wake_tb: +%s=VALUE is required", name);
        if ($sscanf(text, "%g", value) != 1 || $sscanf(text, "%g%s", value, rest) == 2)
            $fatal(1, "milbo_wake_tb: +%s=%s is not a number in SI units", name, text);
        if (value != value || value > 1e30 || value < -1e30)
            $fatal(1, "milbo_wake_tb: +%s=%s is not finite", name, text);
        return value;
    endfunction

    // Band crossings, as in bench/measure.tcl
    function automatic bit crossed(input real v0, input real v1, input real level);
        return (v0 < level && v1 >= level) || (v0 >= level && v1 < level);
    endfunction

    function automatic real crossing_ns(input real v0, input real v1, input real level);
        return previous_ns + (level - v0) * ($realtime - previous_ns) / (v1 - v0);
    endfunction

    always @(VOUT) begin
        if (VOUT != VOUT) $fatal(1, "milbo_wake_tb: VOUT is not a number at %.3f ns", $realtime);
        if (crossed(previous_v, VOUT, BAND_LOW) && crossing_ns(previous_v, VOUT, BAND_LOW) > entry_ns)
            entry_ns = crossing_ns(previous_v, VOUT, BAND_LOW);
        if (crossed(previous_v, VOUT, BAND_HIGH) && crossing_ns(previous_v, VOUT, BAND_HIGH) > entry_ns)
            entry_ns = crossing_ns(previous_v, VOUT, BAND_HIGH);
        if (VOUT > peak_v) peak_v = VOUT;
        previous_ns = $realtime;
        previous_v  = VOUT;
    end

    always @(posedge PGOOD) if (pg_rise_ns < 0.0 && $realtime > enable_ns) pg_rise_ns = $realtime;

    // Enable, run and figures. With +milbo_off_for above 0, EN falls once
    // the macro has regulated for a while and rises again after that time,
    // and the wake-up is taken from the second rise.
    initial begin
        VREF    = setting("milbo_vref");
        stop_ns = 1e9 * setting("milbo_stop");
        off_ns  = 1e9 * setting("milbo_off_for");
        if (stop_ns <= EN_RISE_NS) $fatal(1, "milbo_wake_tb: +milbo_stop must lie after EN rises at 200 ns");
        if (off_ns < 0.0) $fatal(1, "milbo_wake_tb: +milbo_off_for must not be negative");

        #(EN_RISE_NS) EN = 1'b1;
        if (off_ns > 0.0) begin
            fork : first_wake
                wait (pg_rise_ns > 0.0);
                #(stop_ns - $realtime);
            join_any
            disable first_wake;
            if (pg_rise_ns < 0.0)
                $fatal(1, "milbo_wake_tb: PGOOD never rose before the disable (VOUT %.4f V at the end, peak %.4f V)", VOUT, peak_v);
            #(REGULATE_NS) EN = 1'b0;
            if (off_ns > 2.0 * CLOCK_IDLE_NS) begin
                #(CLOCK_IDLE_NS) clock_run = 1'b0;
                #(off_ns - 2.0 * CLOCK_IDLE_NS) clock_run = 1'b1;
                #(CLOCK_IDLE_NS);
            end else begin
                #(off_ns);
            end
            enable_ns  = $realtime;
            entry_ns   = enable_ns;
            pg_rise_ns = -1.0;
            EN = 1'b1;
        end
        if (stop_ns <= $realtime) $fatal(1, "milbo_wake_tb: +milbo_stop lies before the last rise of EN");
        #(stop_ns - $realtime);

        if (pg_rise_ns < 0.0)
            $fatal(1, "milbo_wake_tb: PGOOD never rose (VOUT %.4f V at the end, peak %.4f V)", VOUT, peak_v);
        if (VOUT < BAND_LOW || VOUT > BAND_HIGH)
            $fatal(1, "milbo_wake_tb: VOUT %.4f V lies outside %.2f to %.2f V at the end", VOUT, BAND_LOW, BAND_HIGH);

        wake_ns = (pg_rise_ns > entry_ns) ? pg_rise_ns : entry_ns;
        $display("model_wake_us = %.4f", 1e-3 * (wake_ns - enable_ns));
        $display("model_vout_end_v = %.4f", VOUT);
        $display("model_vout_peak_v = %.4f", peak_v);
        $finish;
    end

endmodule
