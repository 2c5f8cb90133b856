// Flags a stopped clk from the fbq domain.
module canlock_ref_watchdog #(
    parameter int LIMIT = 4  // quiet fbq cycles, the beat changes every two
) (
    input  logic fbq,
    input  logic fbq_rst_n,
    input  logic beat,
    output logic lost
);

    logic       beat_sync;
    logic       beat_last;
    logic       armed;
    logic [2:0] quiet;
    logic       changes;

    canlock_sync u_beat_sync (
        .clk  (fbq),
        .rst_n(fbq_rst_n),
        .d    (beat),
        .q    (beat_sync)
    );

    // The flag is cleared only on the second change after the clock returns,
    // so the clk domain is running for several cycles while it is still high.
    always_ff @(posedge fbq or negedge fbq_rst_n) begin
        if (!fbq_rst_n) begin
            beat_last <= 1'b0;
            armed     <= 1'b0;
            quiet     <= 3'd0;
            changes   <= 1'b0;
            lost      <= 1'b0;
        end else begin
            beat_last <= beat_sync;
            if (beat_sync != beat_last) begin
                armed <= 1'b1;
                quiet <= 3'd0;
                if (lost) begin
                    changes <= 1'b1;
                    if (changes)
                        lost <= 1'b0;
                end
            end else begin
                if (quiet != 3'd7)
                    quiet <= quiet + 3'd1;
                if (armed && quiet == LIMIT[2:0] - 3'd1) begin
                    lost    <= 1'b1;
                    changes <= 1'b0;
                end
            end
        end
    end

endmodule
