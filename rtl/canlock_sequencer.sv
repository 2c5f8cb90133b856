// Start-up sequence, band search, both trims, lock check and retrim.
module canlock_sequencer (
    input  logic       clk,
    input  logic       rst_n,

    // CONTROL
    input  logic       enable,
    input  logic       auto_relock,
    input  logic       retrim_enable,
    input  logic       manual,
    input  logic [2:0] manual_band,
    input  logic [5:0] manual_trim,
    input  logic [7:0] manual_balance,  // two's complement
    input  logic [3:0] lock_tolerance,
    input  logic [3:0] band_tolerance,

    // SYNCHRONISED INPUTS
    input  logic       lead,
    input  logic       early,
    input  logic       late,
    input  logic       reference_lost,
    input  logic       fbq_lost,

    // COUNTER
    output logic       count_start,
    output logic       count_abort,
    input  logic       count_busy,
    input  logic       count_done,
    input  logic       count_timeout,
    input  logic [9:0] count,

    // OUTPUTS
    output logic [2:0] band,
    output logic [5:0] trim,
    output logic [7:0] balance,         // two's complement
    output logic       cp_en,
    output logic       preset,
    output logic       inj_en,
    output logic       locked,
    output logic       calibration_failed,
    output logic       lost_event,
    output logic [3:0] state
);

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] SEARCH  = 4'd2;
    localparam logic [3:0] ACQUIRE = 4'd3;
    localparam logic [3:0] BALANCE = 4'd4;
    localparam logic [3:0] TRIM    = 4'd5;
    localparam logic [3:0] CONFIRM = 4'd6;
    localparam logic [3:0] LOCKED  = 4'd7;
    localparam logic [3:0] STOPPED = 4'd8;

    localparam logic [9:0] TARGET          = 10'd256;  // fbq counts over 1,024 reference cycles at 8.0 GHz
    localparam logic [9:0] BIAS_CYCLES     = 10'd64;
    localparam logic [9:0] ACQUIRE_CYCLES  = 10'd192;  // 1.5 us, the loop settles from a band's far end
    localparam logic [9:0] RETRIM_ACQUIRE  = 10'd64;
    localparam logic [9:0] BAND_SETTLE     = 10'd8;
    localparam logic [9:0] TRIM_FIRST_WAIT = 10'd32;
    localparam logic [9:0] TRIM_WAIT       = 10'd8;
    localparam logic [9:0] WINDOW_CYCLES   = 10'd256;
    localparam logic [9:0] RETRIM_INTERVAL = 10'd1023;
    localparam logic [9:0] SNAP_CYCLES     = 10'd16;
    localparam logic [6:0] MASK_CYCLES     = 7'd125;   // 1 us after injection returns
    localparam logic [5:0] TRIM_START      = 6'd32;

    logic [3:0] phase;
    logic [9:0] timer;
    logic [3:0] samples;
    logic [4:0] lead_sum;
    logic       lead_high;
    logic       sample_done;
    logic [7:0] code;                   // balance in offset binary
    logic [2:0] bit_index;
    logic [2:0] search_code;
    logic       search_last;
    logic       low_valid;
    logic [2:0] low_band;
    logic [9:0] low_count;
    logic       high_valid;
    logic [2:0] high_band;
    logic [9:0] high_count;
    logic       first_step;
    logic       first_sign;
    logic       confirm_ready;
    logic [9:0] confirm_count;
    logic       retrim_delay;
    logic [6:0] mask;
    logic       hit;

    // HELPERS
    function automatic logic [9:0] distance(input logic [9:0] value);
        distance = (value >= TARGET) ? value - TARGET : TARGET - value;
    endfunction

    function automatic logic [9:0] balance_wait(input logic [2:0] index);
        case (index)
            3'd7, 3'd6: balance_wait = 10'd75;  // 600 ns after the 64-code step
            3'd5:       balance_wait = 10'd38;
            3'd4:       balance_wait = 10'd19;
            3'd3:       balance_wait = 10'd10;
            default:    balance_wait = 10'd7;   // about 50 ns
        endcase
    endfunction

    // Sixteen samples of lead, the majority decides.
    assign sample_done = (samples == 4'd15);
    assign lead_high   = ({1'b0, lead_sum} + {5'd0, lead}) >= 6'd8;

    // early and late are held for one reference cycle, so clk sees every
    // other one. A real excursion lasts many cycles and is seen.
    assign hit = (early || late) && (mask == 7'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= IDLE;
            phase              <= 4'd0;
            timer              <= 10'd0;
            samples            <= 4'd0;
            lead_sum           <= 5'd0;
            code               <= 8'h80;
            bit_index          <= 3'd7;
            search_code        <= 3'd0;
            search_last        <= 1'b0;
            low_valid          <= 1'b0;
            low_band           <= 3'd0;
            low_count          <= 10'd0;
            high_valid         <= 1'b0;
            high_band          <= 3'd0;
            high_count         <= 10'd0;
            first_step         <= 1'b1;
            first_sign         <= 1'b0;
            confirm_ready      <= 1'b0;
            confirm_count      <= 10'd0;
            retrim_delay       <= 1'b0;
            mask               <= 7'd0;
            count_start        <= 1'b0;
            count_abort        <= 1'b0;
            band               <= 3'd4;
            trim               <= TRIM_START;
            balance            <= 8'd0;
            cp_en              <= 1'b0;
            preset             <= 1'b1;
            inj_en             <= 1'b0;
            locked             <= 1'b0;
            calibration_failed <= 1'b0;
            lost_event         <= 1'b0;
        end else begin
            count_start <= 1'b0;
            count_abort <= 1'b0;
            lost_event  <= 1'b0;
            timer       <= timer + 10'd1;
            balance     <= code ^ 8'h80;
            if (mask != 7'd0)
                mask <= mask - 7'd1;

            if (!enable) begin
                state              <= IDLE;
                cp_en              <= 1'b0;
                preset             <= 1'b1;
                inj_en             <= 1'b0;
                locked             <= 1'b0;
                calibration_failed <= 1'b0;
                count_abort        <= count_busy;
            end else if (reference_lost && state != IDLE && state != STOPPED
                         && state != CONFIRM && state != LOCKED) begin
                // a calibration that saw the clock stop starts again
                state       <= BIAS;
                timer       <= 10'd0;
                cp_en       <= 1'b0;
                preset      <= 1'b1;
                inj_en      <= 1'b0;
                count_abort <= count_busy;
            end else begin
                case (state)

                    // RESET AND BIAS SETTLE
                    IDLE, STOPPED: begin
                        cp_en       <= 1'b0;
                        preset      <= 1'b1;
                        inj_en      <= 1'b0;
                        locked      <= 1'b0;
                        count_abort <= count_busy;
                        if (state == IDLE) begin
                            state <= BIAS;
                            timer <= 10'd0;
                        end
                    end

                    BIAS: begin
                        cp_en  <= 1'b0;
                        preset <= 1'b1;
                        inj_en <= 1'b0;
                        if (timer == BIAS_CYCLES - 10'd1) begin
                            timer <= 10'd0;
                            phase <= 4'd0;
                            if (manual) begin
                                band  <= manual_band;
                                code  <= manual_balance ^ 8'h80;
                                state <= ACQUIRE;
                            end else begin
                                band        <= 3'd4;
                                search_code <= 3'd0;
                                bit_index   <= 3'd2;
                                search_last <= 1'b0;
                                low_valid   <= 1'b0;
                                high_valid  <= 1'b0;
                                state       <= SEARCH;
                            end
                        end
                    end

                    // BAND SEARCH
                    SEARCH: begin
                        case (phase)
                            4'd0: begin
                                if (timer >= BAND_SETTLE && !count_busy) begin
                                    count_start <= 1'b1;
                                    phase       <= 4'd1;
                                end
                            end

                            4'd1: begin
                                if (count_timeout) begin
                                    calibration_failed <= 1'b1;
                                    state              <= STOPPED;
                                end else if (count_done) begin
                                    timer <= 10'd0;
                                    phase <= 4'd0;
                                    if (count <= TARGET) begin
                                        low_valid   <= 1'b1;
                                        low_band    <= band;
                                        low_count   <= count;
                                        search_code <= band;
                                    end else begin
                                        high_valid <= 1'b1;
                                        high_band  <= band;
                                        high_count <= count;
                                    end

                                    if (search_last) begin
                                        phase <= 4'd2;
                                    end else if (bit_index != 3'd0) begin
                                        band      <= ((count <= TARGET) ? band : search_code)
                                                     | (3'd1 << (bit_index - 3'd1));
                                        bit_index <= bit_index - 3'd1;
                                    end else if (count > TARGET && search_code == 3'd0
                                                 && !low_valid) begin
                                        // three steps never visit band 0
                                        band        <= 3'd0;
                                        search_last <= 1'b1;
                                    end else begin
                                        phase <= 4'd2;
                                    end
                                end
                            end

                            default: begin
                                timer <= 10'd0;
                                phase <= 4'd0;
                                if (low_valid && (!high_valid
                                        || distance(low_count) <= distance(high_count))) begin
                                    if (distance(low_count) > {6'd0, band_tolerance}) begin
                                        calibration_failed <= 1'b1;
                                        state              <= STOPPED;
                                    end else begin
                                        band  <= low_band;
                                        code  <= 8'h80;
                                        state <= ACQUIRE;
                                    end
                                end else begin
                                    if (distance(high_count) > {6'd0, band_tolerance}) begin
                                        calibration_failed <= 1'b1;
                                        state              <= STOPPED;
                                    end else begin
                                        band  <= high_band;
                                        code  <= 8'h80;
                                        state <= ACQUIRE;
                                    end
                                end
                            end
                        endcase
                    end

                    // ACQUISITION
                    ACQUIRE: begin
                        cp_en  <= 1'b1;
                        preset <= 1'b0;
                        inj_en <= 1'b0;
                        if (timer == ACQUIRE_CYCLES - 10'd1) begin
                            timer     <= 10'd0;
                            phase     <= 4'd0;
                            bit_index <= 3'd7;
                            if (manual) begin
                                trim          <= manual_trim;
                                cp_en         <= 1'b0;
                                inj_en        <= 1'b1;
                                confirm_ready <= 1'b0;
                                count_start   <= 1'b1;
                                state         <= TRIM;
                            end else begin
                                code  <= 8'h80;
                                state <= BALANCE;
                            end
                        end
                    end

                    // BALANCE TRIM
                    BALANCE: begin
                        case (phase)
                            4'd0: begin
                                samples  <= 4'd0;
                                lead_sum <= 5'd0;
                                if (timer >= balance_wait(bit_index))
                                    phase <= 4'd1;
                            end

                            default: begin
                                samples  <= samples + 4'd1;
                                lead_sum <= lead_sum + {4'd0, lead};
                                if (sample_done) begin
                                    timer <= 10'd0;
                                    phase <= 4'd0;
                                    if (bit_index == 3'd0) begin
                                        code[0] <= lead_high;
                                        if ((code[7:1] == 7'h00 && !lead_high)
                                                || (code[7:1] == 7'h7f && lead_high)) begin
                                            calibration_failed <= 1'b1;
                                            state              <= STOPPED;
                                        end else begin
                                            trim          <= TRIM_START;
                                            first_step    <= 1'b1;
                                            confirm_ready <= 1'b0;
                                            cp_en         <= 1'b0;
                                            inj_en        <= 1'b1;
                                            count_start   <= 1'b1;
                                            state         <= TRIM;
                                        end
                                    end else begin
                                        code[bit_index]        <= lead_high;
                                        code[bit_index - 3'd1] <= 1'b1;
                                        bit_index              <= bit_index - 3'd1;
                                    end
                                end
                            end
                        endcase
                    end

                    // DELAY TRIM, WITH THE LOCK COUNT BESIDE IT
                    TRIM: begin
                        cp_en  <= 1'b0;
                        preset <= 1'b0;
                        inj_en <= 1'b1;
                        if (count_timeout) begin
                            calibration_failed <= 1'b1;
                            state              <= STOPPED;
                        end else begin
                            if (count_done) begin
                                confirm_ready <= 1'b1;
                                confirm_count <= count;
                            end

                            case (phase)
                                4'd0: begin
                                    samples  <= 4'd0;
                                    lead_sum <= 5'd0;
                                    if (timer >= (first_step ? TRIM_FIRST_WAIT : TRIM_WAIT))
                                        phase <= 4'd1;
                                end

                                default: begin
                                    samples  <= samples + 4'd1;
                                    lead_sum <= lead_sum + {4'd0, lead};
                                    if (sample_done || manual) begin
                                        timer      <= 10'd0;
                                        phase      <= 4'd0;
                                        first_step <= 1'b0;
                                        if (first_step)
                                            first_sign <= lead_high;
                                        if (manual || (!first_step && lead_high != first_sign)) begin
                                            cp_en <= 1'b1;
                                            state <= CONFIRM;
                                        end else if (lead_high) begin
                                            if (trim == 6'd0) begin
                                                calibration_failed <= 1'b1;
                                                state              <= STOPPED;
                                            end else begin
                                                trim <= trim - 6'd1;
                                            end
                                        end else begin
                                            if (trim == 6'd63) begin
                                                calibration_failed <= 1'b1;
                                                state              <= STOPPED;
                                            end else begin
                                                trim <= trim + 6'd1;
                                            end
                                        end
                                    end
                                end
                            endcase
                        end
                    end

                    // CONFIRM: COUNT, THEN THE WINDOW WITH THE PUMP ON
                    CONFIRM: begin
                        cp_en  <= 1'b1;
                        preset <= 1'b0;
                        inj_en <= 1'b1;
                        if (count_done) begin
                            confirm_ready <= 1'b1;
                            confirm_count <= count;
                        end

                        if (count_timeout) begin
                            calibration_failed <= 1'b1;
                            state              <= STOPPED;
                        end else if (phase == 4'd0) begin
                            if (confirm_ready) begin
                                timer <= 10'd0;
                                if (distance(confirm_count) > {6'd0, lock_tolerance})
                                    phase <= 4'd15;
                                else
                                    phase <= 4'd1;
                            end
                        end else if (phase == 4'd1) begin
                            if (hit || reference_lost || fbq_lost) begin
                                phase <= 4'd15;
                            end else if (timer == WINDOW_CYCLES - 10'd1) begin
                                timer        <= 10'd0;
                                phase        <= 4'd0;
                                retrim_delay <= 1'b0;
                                locked       <= 1'b1;
                                state        <= LOCKED;
                            end
                        end else begin
                            lost_event  <= 1'b1;
                            cp_en       <= 1'b0;
                            preset      <= 1'b1;
                            inj_en      <= 1'b0;
                            count_abort <= count_busy;
                            timer       <= 10'd0;
                            phase       <= 4'd0;
                            state       <= auto_relock ? BIAS : STOPPED;
                        end
                    end

                    // LOCKED, WITH SLOW RETRIM
                    LOCKED: begin
                        if (!count_busy && !count_start)
                            count_start <= 1'b1;

                        if (hit || reference_lost || fbq_lost || count_timeout
                                || (count_done && distance(count) > {6'd0, lock_tolerance})) begin
                            lost_event  <= 1'b1;
                            locked      <= 1'b0;
                            cp_en       <= 1'b0;
                            preset      <= 1'b1;
                            inj_en      <= 1'b0;
                            count_abort <= 1'b1;
                            timer       <= 10'd0;
                            phase       <= 4'd0;
                            state       <= auto_relock ? BIAS : STOPPED;
                        end else begin
                            case (phase)
                                4'd0: begin
                                    cp_en    <= 1'b1;
                                    inj_en   <= 1'b1;
                                    samples  <= 4'd0;
                                    lead_sum <= 5'd0;
                                    if (timer == RETRIM_INTERVAL && retrim_enable && !manual) begin
                                        timer        <= 10'd0;
                                        retrim_delay <= !retrim_delay;
                                        if (retrim_delay) begin
                                            inj_en <= 1'b0;
                                            mask   <= 7'h7f;
                                            phase  <= 4'd2;
                                        end else begin
                                            phase <= 4'd1;
                                        end
                                    end
                                end

                                // balance step, injection stays on
                                4'd1: begin
                                    samples  <= samples + 4'd1;
                                    lead_sum <= lead_sum + {4'd0, lead};
                                    if (sample_done) begin
                                        timer <= 10'd0;
                                        phase <= 4'd0;
                                        if (lead_high && code != 8'hff)
                                            code <= code + 8'd1;
                                        else if (!lead_high && code != 8'h00)
                                            code <= code - 8'd1;
                                    end
                                end

                                // delay step: acquisition with injection off
                                4'd2: begin
                                    mask <= 7'h7f;
                                    if (timer == RETRIM_ACQUIRE - 10'd1) begin
                                        timer  <= 10'd0;
                                        cp_en  <= 1'b0;
                                        inj_en <= 1'b1;
                                        mask   <= MASK_CYCLES;
                                        phase  <= 4'd3;
                                    end
                                end

                                // pump held while injection returns, then one code
                                4'd3: begin
                                    if (timer < SNAP_CYCLES) begin
                                        samples  <= 4'd0;
                                        lead_sum <= 5'd0;
                                    end else begin
                                        samples  <= samples + 4'd1;
                                        lead_sum <= lead_sum + {4'd0, lead};
                                        if (sample_done) begin
                                            timer <= 10'd0;
                                            phase <= 4'd4;
                                            if (lead_high && trim != 6'd0)
                                                trim <= trim - 6'd1;
                                            else if (!lead_high && trim != 6'd63)
                                                trim <= trim + 6'd1;
                                        end
                                    end
                                end

                                default: begin
                                    if (timer == TRIM_WAIT) begin
                                        timer <= 10'd0;
                                        cp_en <= 1'b1;
                                        phase <= 4'd0;
                                    end
                                end
                            endcase
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
