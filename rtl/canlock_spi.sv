// SPI slave in mode 0, oversampled by clk, one header byte then data bytes.
module canlock_spi (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       spi_sclk,
    input  logic       spi_cs_n,
    input  logic       spi_mosi,
    output logic       spi_miso,
    output logic [6:0] address,
    output logic [6:0] write_address,
    output logic [7:0] write_data,
    output logic       write,
    output logic       read,
    input  logic [7:0] read_data
);

    logic       sclk;
    logic       sclk_last;
    logic       cs_n;
    logic       mosi;
    logic       is_read;
    logic       load;
    logic [3:0] bits;
    logic [6:0] shift;
    logic [7:0] transmit;
    logic       rise;
    logic       fall;

    // INPUT SYNCHRONISERS
    canlock_sync u_sclk_sync (.clk(clk), .rst_n(rst_n), .d(spi_sclk), .q(sclk));
    canlock_sync #(.RESET_VALUE(1'b1)) u_cs_sync (.clk(clk), .rst_n(rst_n), .d(spi_cs_n), .q(cs_n));
    canlock_sync u_mosi_sync (.clk(clk), .rst_n(rst_n), .d(spi_mosi), .q(mosi));

    assign rise = sclk && !sclk_last;
    assign fall = !sclk && sclk_last;

    // FRAME
    // MISO changes about three clk cycles after a falling SCLK edge, well
    // inside the 50 ns half period at 10 MHz.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sclk_last  <= 1'b0;
            is_read    <= 1'b0;
            load       <= 1'b0;
            bits       <= 4'd0;
            shift      <= 7'd0;
            transmit   <= 8'd0;
            address    <= 7'd0;
            write_address <= 7'd0;
            write_data <= 8'd0;
            write      <= 1'b0;
            read       <= 1'b0;
            spi_miso   <= 1'b0;
        end else begin
            sclk_last <= sclk;
            write     <= 1'b0;
            read      <= 1'b0;
            load      <= 1'b0;

            if (load) begin
                transmit <= read_data;
                read     <= 1'b1;
            end

            if (cs_n) begin
                bits     <= 4'd0;
                spi_miso <= 1'b0;
            end else if (rise) begin
                shift <= {shift[5:0], mosi};
                if (bits == 4'd7) begin
                    is_read <= shift[6];
                    address <= {shift[5:0], mosi};
                    load    <= shift[6];
                    bits    <= 4'd8;
                end else if (bits == 4'd15) begin
                    if (!is_read) begin
                        write_address <= address;
                        write_data    <= {shift[6:0], mosi};
                        write         <= 1'b1;
                    end
                    bits <= 4'd8;
                end else begin
                    bits <= bits + 4'd1;
                end
            end else if (fall) begin
                if (bits >= 4'd8 && is_read) begin
                    spi_miso <= transmit[7];
                    transmit <= {transmit[6:0], 1'b0};
                end else begin
                    spi_miso <= 1'b0;
                end
            end

            // burst access moves to the next address after each data byte
            if (!cs_n && rise && bits == 4'd15) begin
                address <= address + 7'd1;
                load    <= is_read;
            end
        end
    end

endmodule
