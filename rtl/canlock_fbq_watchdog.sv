// Flags a stopped fbq from the clk domain.
module canlock_fbq_watchdog #(
    parameter int LIMIT = 32  // clk cycles, the beat changes every eight
) (
    input  logic clk,
    input  logic rst_n,
    input  logic fbq,
    input  logic fbq_rst_n,
    output logic lost
);

    logic [1:0] divider;
    logic       beat;
    logic       beat_sync;
    logic       beat_last;
    logic [5:0] quiet;

    // BEAT AT FBQ/8
    always_ff @(posedge fbq or negedge fbq_rst_n) begin
        if (!fbq_rst_n) begin
            divider <= 2'd0;
            beat    <= 1'b0;
        end else begin
            divider <= divider + 2'd1;
            if (divider == 2'd3)
                beat <= ~beat;
        end
    end

    canlock_sync u_beat_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (beat),
        .q    (beat_sync)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            beat_last <= 1'b0;
            quiet     <= 6'd0;
            lost      <= 1'b0;
        end else begin
            beat_last <= beat_sync;
            if (beat_sync != beat_last) begin
                quiet <= 6'd0;
                lost  <= 1'b0;
            end else if (quiet == LIMIT[5:0] - 6'd1) begin
                lost <= 1'b1;
            end else begin
                quiet <= quiet + 6'd1;
            end
        end
    end

endmodule
