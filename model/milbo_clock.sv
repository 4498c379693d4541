// ==============================================================================
// milbo_clock.sv  --  50 MHz bench clock for the model
// ==============================================================================

`timescale 1ns/1ps

module milbo_clock (
    input  logic run,
    output logic CLK
);

    // First rising edge at 5 ns; a stopped clock stays low
    initial begin
        CLK = 1'b0;
        #5;
        forever begin
            if (run) CLK = 1'b1;
            #10 CLK = 1'b0;
            #10;
        end
    end

endmodule
