// ==============================================================================
// milbo_sequencer.sv  --  Enable, pulse-skip clock gating and power-good
// ==============================================================================

module milbo_sequencer (
    input  logic clk,         // pin clock gated by EN
    input  logic rst_n,       // EN and switched rail up, asynchronous
    input  logic cmp_reg,     // regulation decision, high above 1.986 V, or over-voltage
    input  logic cmp_pg,      // power-good decision, high above 1.920 V
    input  logic cmp_ov,      // over-voltage decision, high above 2.057 V
    output logic gclk_reg,
    output logic gclk_boost,
    output logic cmp_clk,
    output logic pgood,
    output logic run
);

    logic [1:0] sync;
    logic       armed;
    logic [1:0] streak;
    logic [1:0] pg_count;
    logic       over;
    logic       over_next;
    logic       pg_good;
    logic       request;
    logic       enable_reg;
    logic       enable_boost;

    // Enable synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    // Comparators evaluate while clk is low
    assign cmp_clk = ~(clk | ~run);

    // Clock-gate enables, combinational from the latched decisions
    assign request      = run & ~cmp_reg;
    assign enable_reg   = request;
    assign enable_boost = request & (~cmp_pg | (armed & (streak == 2'd3)));

    // Boost rule armed at the first high power-good decision
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)             armed <= 1'b0;
        else if (run && cmp_pg) armed <= 1'b1;
    end

    // Consecutive regulation requests, counted once armed
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)              streak <= 2'd0;
        else if (!armed)         streak <= 2'd0;
        else if (cmp_reg)        streak <= 2'd0;
        else if (streak != 2'd3) streak <= streak + 2'd1;
    end

    // Over-voltage flag: set by a high over-voltage decision, cleared by a
    // high regulation decision with over-voltage low
    assign over_next = cmp_ov | (over & ~cmp_reg);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)    over <= 1'b0;
        else if (!run) over <= 1'b0;
        else           over <= over_next;
    end

    // Power good falls on four consecutive low power-good decisions, or on a
    // high over-voltage decision while the flag is set. It rises on four
    // consecutive decisions with power good high and the flag clear, so a
    // regulation comparator that never decides high keeps it low once the
    // output has reached the over-voltage trip twice.
    assign pg_good = cmp_pg & (pgood | ~over_next);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pg_count <= 2'd0;
            pgood    <= 1'b0;
        end else if (!run) begin
            pg_count <= 2'd0;
            pgood    <= 1'b0;
        end else if (pgood && cmp_ov && over) begin
            pg_count <= 2'd0;
            pgood    <= 1'b0;
        end else if (pg_good == pgood) begin
            pg_count <= 2'd0;
        end else if (pg_count == 2'd3) begin
            pg_count <= 2'd0;
            pgood    <= pg_good;
        end else begin
            pg_count <= pg_count + 2'd1;
        end
    end

    // Clock gates, kit cells: enable latched while clk is low
    sg13g2_lgcp_1 gate_reg (
        .GCLK (gclk_reg),
        .CLK  (clk),
        .GATE (enable_reg)
    );

    sg13g2_lgcp_1 gate_boost (
        .GCLK (gclk_boost),
        .CLK  (clk),
        .GATE (enable_boost)
    );

endmodule
