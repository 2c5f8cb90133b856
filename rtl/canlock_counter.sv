// Counts fbq edges over a window that the clk domain opens and closes.
module canlock_counter #(
    parameter int WINDOW  = 512,  // clk cycles, 1,024 reference cycles
    parameter int TIMEOUT = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fbq,
    input  logic       fbq_rst_n,
    input  logic       start,
    input  logic       abort,
    output logic       busy,
    output logic       done,
    output logic       timeout,
    output logic [9:0] count
);

    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] OPEN  = 3'd1;
    localparam logic [2:0] CLOSE = 3'd2;
    localparam logic [2:0] DRAIN = 3'd3;

    logic       request;
    logic       enable_fbq;
    logic       enable_fbq_last;
    logic       ack_fbq;
    logic [9:0] count_fbq;
    logic       ack;
    logic       ack_seen;
    logic [2:0] state;
    logic [9:0] timer;

    // FBQ DOMAIN
    canlock_sync u_request_sync (
        .clk  (fbq),
        .rst_n(fbq_rst_n),
        .d    (request),
        .q    (enable_fbq)
    );

    always_ff @(posedge fbq or negedge fbq_rst_n) begin
        if (!fbq_rst_n) begin
            enable_fbq_last <= 1'b0;
            ack_fbq         <= 1'b0;
            count_fbq       <= 10'd0;
        end else begin
            enable_fbq_last <= enable_fbq;
            ack_fbq         <= enable_fbq;
            if (enable_fbq && !enable_fbq_last)
                count_fbq <= 10'd1;
            else if (enable_fbq && count_fbq != 10'h3ff)
                count_fbq <= count_fbq + 10'd1;
        end
    end

    // CLK DOMAIN
    canlock_sync u_ack_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (ack_fbq),
        .q    (ack)
    );

    assign busy = (state != IDLE);

    // count_fbq is read only once ack has fallen, so it has been still for
    // at least two fbq cycles and needs no synchroniser of its own.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            request  <= 1'b0;
            ack_seen <= 1'b0;
            timer    <= 10'd0;
            done     <= 1'b0;
            timeout  <= 1'b0;
            count    <= 10'd0;
        end else begin
            done    <= 1'b0;
            timeout <= 1'b0;
            timer   <= timer + 10'd1;

            if (abort && state != IDLE) begin
                request <= 1'b0;
                state   <= DRAIN;
                timer   <= 10'd0;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            if (ack) begin
                                timeout <= 1'b1;
                                count   <= 10'd0;
                            end else begin
                                request  <= 1'b1;
                                ack_seen <= 1'b0;
                                timer    <= 10'd0;
                                state    <= OPEN;
                            end
                        end
                    end

                    OPEN: begin
                        if (ack)
                            ack_seen <= 1'b1;
                        if (!ack_seen && !ack && timer == TIMEOUT[9:0]) begin
                            request <= 1'b0;
                            timeout <= 1'b1;
                            count   <= 10'd0;
                            state   <= IDLE;
                        end else if (timer == WINDOW[9:0] - 10'd1) begin
                            request <= 1'b0;
                            timer   <= 10'd0;
                            state   <= CLOSE;
                        end
                    end

                    CLOSE: begin
                        if (!ack) begin
                            done  <= 1'b1;
                            count <= count_fbq;
                            state <= IDLE;
                        end else if (timer == TIMEOUT[9:0]) begin
                            timeout <= 1'b1;
                            count   <= 10'd0;
                            state   <= IDLE;
                        end
                    end

                    default: begin
                        if (!ack || timer == TIMEOUT[9:0])
                            state <= IDLE;
                    end
                endcase
            end
        end
    end

endmodule
