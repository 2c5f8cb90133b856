// Control logic of the injection-locked clock multiplier.
module canlock_control (
    input  logic       clk,        // 125 MHz, the reference over 2
    input  logic       rst_n,      // asynchronous, active low
    input  logic       fbq,        // feedback over 4, 62.5 MHz at lock, its own clock domain
    input  logic       lead,       // sign flop, asynchronous to clk
    input  logic       early,
    input  logic       late,
    input  logic       spi_sclk,
    input  logic       spi_cs_n,
    input  logic       spi_mosi,
    output logic       spi_miso,
    output logic [2:0] band,
    output logic [5:0] trim,
    output logic [7:0] bal,        // two's complement
    output logic [1:0] icp,
    output logic       cp_en,
    output logic       preset,
    output logic       inj_en,
    output logic       locked
);

    logic        rst_sync_n;
    logic        fbq_rst_n;
    logic        lead_sync;
    logic        early_sync;
    logic        late_sync;
    logic [1:0]  beat_divider;
    logic        beat;
    logic        reference_lost_fbq;
    logic        reference_lost;
    logic        fbq_lost;
    logic        locked_clear_n;

    logic [6:0]  address;
    logic [6:0]  write_address;
    logic [7:0]  write_data;
    logic        write;
    logic        read;
    logic [7:0]  read_data;

    logic        enable;
    logic        auto_relock;
    logic        retrim_enable;
    logic        manual;
    logic [2:0]  manual_band;
    logic [5:0]  manual_trim;
    logic [7:0]  manual_balance;
    logic [15:0] icp_table;
    logic [3:0]  lock_tolerance;
    logic [3:0]  band_tolerance;

    logic        count_start;
    logic        count_abort;
    logic        count_busy;
    logic        count_done;
    logic        count_timeout;
    logic [9:0]  count;
    logic [9:0]  last_count;

    logic        locked_state;
    logic        calibration_failed;
    logic        lost_event;
    logic [3:0]  state;

    // RESETS
    canlock_reset_sync u_clk_reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));
    canlock_reset_sync u_fbq_reset (.clk(fbq), .rst_n(rst_n), .rst_sync_n(fbq_rst_n));

    // ANALOG INPUTS
    canlock_sync u_lead_sync  (.clk(clk), .rst_n(rst_sync_n), .d(lead),  .q(lead_sync));
    canlock_sync u_early_sync (.clk(clk), .rst_n(rst_sync_n), .d(early), .q(early_sync));
    canlock_sync u_late_sync  (.clk(clk), .rst_n(rst_sync_n), .d(late),  .q(late_sync));

    // CLOCK WATCHDOGS
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            beat_divider <= 2'd0;
            beat         <= 1'b0;
        end else begin
            beat_divider <= beat_divider + 2'd1;
            if (beat_divider == 2'd3)
                beat <= ~beat;
        end
    end

    canlock_ref_watchdog u_ref_watchdog (
        .fbq      (fbq),
        .fbq_rst_n(fbq_rst_n),
        .beat     (beat),
        .lost     (reference_lost_fbq)
    );

    canlock_sync u_reference_lost_sync (
        .clk  (clk),
        .rst_n(rst_sync_n),
        .d    (reference_lost_fbq),
        .q    (reference_lost)
    );

    canlock_fbq_watchdog u_fbq_watchdog (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .fbq      (fbq),
        .fbq_rst_n(fbq_rst_n),
        .lost     (fbq_lost)
    );

    // REGISTERS
    canlock_spi u_spi (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .spi_sclk     (spi_sclk),
        .spi_cs_n     (spi_cs_n),
        .spi_mosi     (spi_mosi),
        .spi_miso     (spi_miso),
        .address      (address),
        .write_address(write_address),
        .write_data   (write_data),
        .write        (write),
        .read         (read),
        .read_data    (read_data)
    );

    canlock_registers u_registers (
        .clk               (clk),
        .rst_n             (rst_sync_n),
        .address           (address),
        .write_address     (write_address),
        .write_data        (write_data),
        .write             (write),
        .read              (read),
        .read_data         (read_data),
        .enable            (enable),
        .auto_relock       (auto_relock),
        .retrim_enable     (retrim_enable),
        .manual            (manual),
        .manual_band       (manual_band),
        .manual_trim       (manual_trim),
        .manual_balance    (manual_balance),
        .icp_table         (icp_table),
        .lock_tolerance    (lock_tolerance),
        .band_tolerance    (band_tolerance),
        .band              (band),
        .trim              (trim),
        .balance           (bal),
        .locked            (locked),
        .lost_event        (lost_event),
        .reference_lost    (reference_lost),
        .calibration_failed(calibration_failed),
        .state             (state),
        .last_count        (last_count)
    );

    // FBQ COUNTER
    canlock_counter u_counter (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .fbq      (fbq),
        .fbq_rst_n(fbq_rst_n),
        .start    (count_start),
        .abort    (count_abort),
        .busy     (count_busy),
        .done     (count_done),
        .timeout  (count_timeout),
        .count    (count)
    );

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            last_count <= 10'd0;
        else if (count_done || count_timeout)
            last_count <= count;
    end

    // SEQUENCER
    canlock_sequencer u_sequencer (
        .clk               (clk),
        .rst_n             (rst_sync_n),
        .enable            (enable),
        .auto_relock       (auto_relock),
        .retrim_enable     (retrim_enable),
        .manual            (manual),
        .manual_band       (manual_band),
        .manual_trim       (manual_trim),
        .manual_balance    (manual_balance),
        .lock_tolerance    (lock_tolerance),
        .band_tolerance    (band_tolerance),
        .lead              (lead_sync),
        .early             (early_sync),
        .late              (late_sync),
        .reference_lost    (reference_lost),
        .fbq_lost          (fbq_lost),
        .count_start       (count_start),
        .count_abort       (count_abort),
        .count_busy        (count_busy),
        .count_done        (count_done),
        .count_timeout     (count_timeout),
        .count             (count),
        .band              (band),
        .trim              (trim),
        .balance           (bal),
        .cp_en             (cp_en),
        .preset            (preset),
        .inj_en            (inj_en),
        .locked            (locked_state),
        .calibration_failed(calibration_failed),
        .lost_event        (lost_event),
        .state             (state)
    );

    // PUMP CURRENT BY BAND
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            icp <= 2'd1;  // band 4's entry of the reset table
        else
            icp <= icp_table[2 * band +: 2];
    end

    // LOCK FLAG
    // The fbq-domain watchdog clears the flag without clk, because a stopped
    // reference also stops clk. Both terms of the clear are flop outputs.
    assign locked_clear_n = rst_sync_n & ~reference_lost_fbq;

    always_ff @(posedge clk or negedge locked_clear_n) begin
        if (!locked_clear_n)
            locked <= 1'b0;
        else
            locked <= locked_state && !reference_lost;
    end

endmodule
