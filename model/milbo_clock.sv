// ==============================================================================
// milbo_clock.sv  --  50 MHz bench clock for the model
// ==============================================================================

`timescale 1ns/1ps

module milbo_clock (
    input  logic run,
    output logic CLK
);

    localparam real PERIOD_NS = 20.0;
    localparam real FIRST_NS  = 5.0;

    real phase_ns;

    // First rising edge at 5 ns, then one every period. A stopped clock stays
    // low with no events, however long it stops, and starts again on the
    // same grid of edges.
    initial begin
        CLK = 1'b0;
        #(FIRST_NS);
        forever begin
            while (!run) begin
                wait (run);
                phase_ns = $realtime - FIRST_NS - PERIOD_NS * $floor(($realtime - FIRST_NS) / PERIOD_NS);
                if (phase_ns > 0.0) #(PERIOD_NS - phase_ns);
            end
            CLK = 1'b1;
            #(PERIOD_NS / 2.0) CLK = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

endmodule
