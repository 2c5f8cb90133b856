`timescale 1ns / 1ps

// Reset test: every output must be known at every clk edge after release.
module reset_test;

    localparam int CYCLES = 4000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fbq = 1'b0;
    logic       lead = 1'b0;
    logic       early = 1'b0;
    logic       late = 1'b0;
    logic       spi_sclk = 1'b0;
    logic       spi_cs_n = 1'b1;
    logic       spi_mosi = 1'b0;
    logic       spi_miso;
    logic [2:0] band;
    logic [5:0] trim;
    logic [7:0] bal;
    logic [1:0] icp;
    logic       cp_en;
    logic       preset;
    logic       inj_en;
    logic       locked;

    int  unknowns = 0;
    int  edges = 0;
    bit  released = 1'b0;

    canlock_control dut (.*);

    always #4.0 clk = ~clk;   // 125 MHz
    always #8.3 fbq = ~fbq;   // about 60 MHz, not related to clk

    // SAMPLE EVERY OUTPUT
    always @(posedge clk) begin
        if (released) begin
            edges = edges + 1;
            if (^spi_miso === 1'bx) unknowns = unknowns + 1;
            if (^band     === 1'bx) unknowns = unknowns + 1;
            if (^trim     === 1'bx) unknowns = unknowns + 1;
            if (^bal      === 1'bx) unknowns = unknowns + 1;
            if (^icp      === 1'bx) unknowns = unknowns + 1;
            if (^cp_en    === 1'bx) unknowns = unknowns + 1;
            if (^preset   === 1'bx) unknowns = unknowns + 1;
            if (^inj_en   === 1'bx) unknowns = unknowns + 1;
            if (^locked   === 1'bx) unknowns = unknowns + 1;
        end
    end

    // One write through the SPI port, so that the sequencer leaves its idle state.
    task automatic spi_write(input logic [15:0] frame);
        spi_cs_n = 1'b0;
        #50;
        for (int index = 15; index >= 0; index--) begin
            spi_mosi = frame[index];
            #50 spi_sclk = 1'b1;
            #50 spi_sclk = 1'b0;
        end
        #50 spi_cs_n = 1'b1;
    endtask

    initial begin
        #101 rst_n = 1'b1;
        @(posedge clk);
        released = 1'b1;
        #2000;
        spi_write({1'b0, 7'h02, 8'h07});
        repeat (CYCLES) @(posedge clk);
        $display("sampled %0d clk edges after release", edges);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
