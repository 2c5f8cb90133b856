// Register block behind the SPI slave.
module canlock_registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] address,
    input  logic [6:0] write_address,
    input  logic [7:0] write_data,
    input  logic       write,
    input  logic       read,
    output logic [7:0] read_data,

    // CONTROL
    output logic       enable,
    output logic       auto_relock,
    output logic       retrim_enable,
    output logic       manual,
    output logic [2:0] manual_band,
    output logic [5:0] manual_trim,
    output logic [7:0] manual_balance,
    output logic [15:0] icp_table,
    output logic [3:0] lock_tolerance,
    output logic [3:0] band_tolerance,

    // STATUS
    input  logic [2:0] band,
    input  logic [5:0] trim,
    input  logic [7:0] balance,
    input  logic       locked,
    input  logic       lost_event,
    input  logic       reference_lost,
    input  logic       calibration_failed,
    input  logic [3:0] state,
    input  logic [9:0] last_count
);

    localparam logic [6:0] ID             = 7'h00;
    localparam logic [6:0] REVISION       = 7'h01;
    localparam logic [6:0] CONTROL        = 7'h02;
    localparam logic [6:0] BAND           = 7'h03;
    localparam logic [6:0] TRIM           = 7'h04;
    localparam logic [6:0] BALANCE        = 7'h05;
    localparam logic [6:0] ICP_LOW        = 7'h06;
    localparam logic [6:0] ICP_HIGH       = 7'h07;
    localparam logic [6:0] STATUS         = 7'h08;
    localparam logic [6:0] COUNT_HIGH     = 7'h09;
    localparam logic [6:0] COUNT_LOW      = 7'h0a;
    localparam logic [6:0] LOCK_TOLERANCE = 7'h0b;
    localparam logic [6:0] BAND_TOLERANCE = 7'h0c;

    localparam logic [7:0] ID_VALUE       = 8'hc4;
    localparam logic [7:0] REVISION_VALUE = 8'h01;

    logic lost_sticky;
    logic reference_lost_sticky;
    logic [7:0] count_low_shadow;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable                <= 1'b0;
            auto_relock           <= 1'b1;
            retrim_enable         <= 1'b1;
            manual                <= 1'b0;
            manual_band           <= 3'd4;
            manual_trim           <= 6'd32;
            manual_balance        <= 8'd0;
            icp_table             <= 16'h01bf;  // codes 3, 3, 3, 2, 1, 0, 0, 0 from band 0
            lock_tolerance        <= 4'd1;
            band_tolerance        <= 4'd7;
            lost_sticky           <= 1'b0;
            reference_lost_sticky <= 1'b0;
            count_low_shadow      <= 8'd0;
        end else begin
            if (write) begin
                case (write_address)
                    CONTROL: begin
                        enable        <= write_data[0];
                        auto_relock   <= write_data[1];
                        retrim_enable <= write_data[2];
                        manual        <= write_data[3];
                    end
                    BAND:           manual_band      <= write_data[2:0];
                    TRIM:           manual_trim      <= write_data[5:0];
                    BALANCE:        manual_balance   <= write_data;
                    ICP_LOW:        icp_table[7:0]   <= write_data;
                    ICP_HIGH:       icp_table[15:8]  <= write_data;
                    LOCK_TOLERANCE: lock_tolerance   <= write_data[3:0];
                    BAND_TOLERANCE: band_tolerance   <= write_data[3:0];
                    default: ;
                endcase
            end

            // sticky bits, set wins over a write of one to clear
            if (write && write_address == STATUS && write_data[1])
                lost_sticky <= 1'b0;
            if (lost_event)
                lost_sticky <= 1'b1;
            if (write && write_address == STATUS && write_data[2])
                reference_lost_sticky <= 1'b0;
            if (reference_lost)
                reference_lost_sticky <= 1'b1;

            // the low byte is frozen when the high byte is read
            if (read && address == COUNT_HIGH)
                count_low_shadow <= last_count[7:0];
        end
    end

    // READS
    always_comb begin
        case (address)
            ID:             read_data = ID_VALUE;
            REVISION:       read_data = REVISION_VALUE;
            CONTROL:        read_data = {4'd0, manual, retrim_enable, auto_relock, enable};
            BAND:           read_data = {5'd0, band};
            TRIM:           read_data = {2'd0, trim};
            BALANCE:        read_data = balance;
            ICP_LOW:        read_data = icp_table[7:0];
            ICP_HIGH:       read_data = icp_table[15:8];
            STATUS:         read_data = {state, calibration_failed, reference_lost_sticky,
                                         lost_sticky, locked};
            COUNT_HIGH:     read_data = {6'd0, last_count[9:8]};
            COUNT_LOW:      read_data = count_low_shadow;
            LOCK_TOLERANCE: read_data = {4'd0, lock_tolerance};
            BAND_TOLERANCE: read_data = {4'd0, band_tolerance};
            default:        read_data = 8'd0;
        endcase
    end

endmodule
