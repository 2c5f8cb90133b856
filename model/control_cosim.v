// Control logic with one input and one output vector, for d_cosim.
module control_cosim (
    input  wire [8:0]  inputs,
    output wire [23:0] outputs
);

    canlock_control u_control (
        .clk      (inputs[8]),
        .rst_n    (inputs[7]),
        .fbq      (inputs[6]),
        .lead     (inputs[5]),
        .early    (inputs[4]),
        .late     (inputs[3]),
        .spi_sclk (inputs[2]),
        .spi_cs_n (inputs[1]),
        .spi_mosi (inputs[0]),
        .spi_miso (outputs[23]),
        .band     (outputs[22:20]),
        .trim     (outputs[19:14]),
        .bal      (outputs[13:6]),
        .icp      (outputs[5:4]),
        .cp_en    (outputs[3]),
        .preset   (outputs[2]),
        .inj_en   (outputs[1]),
        .locked   (outputs[0])
    );

endmodule
