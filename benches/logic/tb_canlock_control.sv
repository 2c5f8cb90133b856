`timescale 1ns / 1fs

// Self-checking testbench of canlock_control around the behavioural loop.
module tb_canlock_control;

    localparam logic [6:0] ID             = 7'h00;
    localparam logic [6:0] CONTROL        = 7'h02;
    localparam logic [6:0] BAND           = 7'h03;
    localparam logic [6:0] TRIM           = 7'h04;
    localparam logic [6:0] BALANCE        = 7'h05;
    localparam logic [6:0] STATUS         = 7'h08;
    localparam logic [6:0] COUNT_HIGH     = 7'h09;
    localparam logic [6:0] COUNT_LOW      = 7'h0a;

    localparam logic [7:0] ENABLE_ALL     = 8'h07;  // enable, auto relock, retrim
    localparam real        SPI_HALF       = 50.0;   // ns, 10 MHz SCLK

    logic       rst_n;
    logic       clk;
    logic       fbq;
    logic       lead;
    logic       early;
    logic       late;
    logic       spi_sclk;
    logic       spi_cs_n;
    logic       spi_mosi;
    logic       spi_miso;
    logic [2:0] band;
    logic [5:0] trim;
    logic [7:0] bal;
    logic [1:0] icp;
    logic       cp_en;
    logic       preset;
    logic       inj_en;
    logic       locked;

    int  failures;
    real enable_time;
    real release_time;

    canlock_control dut (.*);

    canlock_loop_model model (
        .band  (band),
        .trim  (trim),
        .bal   (bal),
        .icp   (icp),
        .cp_en (cp_en),
        .preset(preset),
        .inj_en(inj_en),
        .clk   (clk),
        .fbq   (fbq),
        .lead  (lead),
        .early (early),
        .late  (late)
    );

    // SPI MASTER, MODE 0
    task automatic spi_transfer(input logic [7:0] header, input logic [7:0] data,
                                output logic [7:0] received);
        logic [15:0] frame;
        frame    = {header, data};
        received = 8'd0;
        spi_cs_n = 1'b0;
        #(SPI_HALF);
        for (int index = 15; index >= 0; index--) begin
            spi_mosi = frame[index];
            #(SPI_HALF);
            spi_sclk = 1'b1;
            if (index < 8)
                received = {received[6:0], spi_miso};
            #(SPI_HALF);
            spi_sclk = 1'b0;
        end
        #(SPI_HALF);
        spi_cs_n = 1'b1;
        spi_mosi = 1'b0;
        #(2 * SPI_HALF);
    endtask

    task automatic write_register(input logic [6:0] address, input logic [7:0] data);
        logic [7:0] unused;
        spi_transfer({1'b0, address}, data, unused);
    endtask

    task automatic read_register(input logic [6:0] address, output logic [7:0] data);
        spi_transfer({1'b1, address}, 8'd0, data);
    endtask

    task automatic read_count(output int count);
        logic [7:0] high;
        logic [7:0] low;
        read_register(COUNT_HIGH, high);
        read_register(COUNT_LOW, low);
        count = int'({high[1:0], low});
    endtask

    // CASE STEPS
    task automatic begin_case();
        model.restart();
        rst_n    = 1'b0;
        spi_cs_n = 1'b1;
        spi_sclk = 1'b0;
        spi_mosi = 1'b0;
        #(200.0);
        rst_n = 1'b1;
        release_time = $realtime;
        #(200.0);
    endtask

    task automatic bring_up(output logic identified);
        logic [7:0] id;
        read_register(ID, id);
        identified = (id == 8'hc4);
        write_register(CONTROL, ENABLE_ALL);
        enable_time = $realtime;
    endtask

    // Returns the time in us from the call to locked, or -1.
    task automatic wait_locked(input real limit_us, output real lock_us);
        real start;
        start   = $realtime;
        lock_us = -1.0;
        while ($realtime - start < limit_us * 1000.0) begin
            #(8.0);
            if (locked) begin
                lock_us = ($realtime - start) / 1000.0;
                break;
            end
        end
    endtask

    task automatic wait_unlocked(input real limit_us, output real fall_us);
        real start;
        start   = $realtime;
        fall_us = -1.0;
        while ($realtime - start < limit_us * 1000.0) begin
            #(1.0);
            if (!locked) begin
                fall_us = ($realtime - start) / 1000.0;
                break;
            end
        end
    endtask

    task automatic report(input string name, input bit pass, input string figures);
        if (!pass)
            failures++;
        $display("case %-20s %s  %s", name, pass ? "pass" : "FAIL", figures);
    endtask

    function automatic real magnitude(input real value);
        magnitude = (value < 0.0) ? -value : value;
    endfunction

    // A case that should lock: lock time from enable, then status, count and error.
    task automatic lock_case(input string name, input real limit_us);
        logic       identified;
        logic [7:0] status;
        logic [7:0] band_read;
        logic [7:0] balance_read;
        logic [7:0] trim_read;
        real        lock_us;
        real        error_ps;
        int         count;
        bit         pass;
        bring_up(identified);
        wait_locked(60.0, lock_us);
        #(5000.0);
        read_register(STATUS, status);
        read_count(count);
        read_register(BAND, band_read);
        read_register(TRIM, trim_read);
        read_register(BALANCE, balance_read);
        error_ps = model.static_error * 1000.0;
        pass = identified && lock_us > 0.0 && lock_us <= limit_us && status[0]
               && count >= 255 && count <= 257 && magnitude(error_ps) <= 10.0;
        report(name, pass, $sformatf(
            "lock_us = %.2f  from_reset_us = %.2f  count = %0d  static_error_ps = %.2f  band = %0d  trim = %0d  bal = %0d",
            lock_us, lock_us + (enable_time - release_time) / 1000.0, count, error_ps,
            band_read, trim_read, $signed(balance_read)));
    endtask

    // CASES
    initial begin
        failures = 0;

        // normal lock
        begin_case();
        lock_case("normal_lock", 30.0);

        // 8.0 GHz between bands 0 and 1, band 0 nearer
        begin_case();
        model.band_offset = 0.652;
        lock_case("band_edge_0_1", 30.0);

        // pump mismatch
        begin_case();
        model.mismatch = 0.03;
        lock_case("mismatch_plus_3", 30.0);
        begin_case();
        model.mismatch = 0.0;
        lock_case("mismatch_zero", 30.0);
        begin_case();
        model.mismatch = -0.03;
        lock_case("mismatch_minus_3", 30.0);

        // slipping loop: the pump window closes 20 MHz short of 8.0 GHz
        begin
            logic       identified;
            logic [7:0] status;
            real        lock_us;
            real        fall_us;
            real        relock_us;
            int         count;
            begin_case();
            bring_up(identified);
            wait_locked(60.0, lock_us);
            #(5000.0);
            model.narrow_window(7.98);
            wait_unlocked(20.0, fall_us);
            wait_locked(60.0, relock_us);
            read_register(STATUS, status);
            read_count(count);
            report("slipping_loop", lock_us > 0.0 && fall_us >= 0.0 && relock_us < 0.0 && status[1],
                   $sformatf("unlock_us = %.2f  relocked = %0d  lost = %0d  calibration_failed = %0d  count = %0d",
                             fall_us, relock_us >= 0.0, status[1], status[3], count));
        end

        // slipping from reset: band 4 tops out 20 MHz short of 8.0 GHz
        begin
            logic       identified;
            logic [7:0] status;
            real        lock_us;
            int         count;
            begin_case();
            model.narrow_window(7.98);
            bring_up(identified);
            wait_locked(60.0, lock_us);
            read_register(STATUS, status);
            read_count(count);
            report("slipping_from_reset", lock_us < 0.0 && (status[1] || status[3]),
                   $sformatf("locked = %0d  lost = %0d  calibration_failed = %0d  state = %0d  count = %0d",
                             lock_us >= 0.0, status[1], status[3], status[7:4], count));
        end

        // fbq held from reset
        begin
            logic       identified;
            logic [7:0] status;
            real        fail_us;
            real        lock_us;
            int         count;
            begin_case();
            model.fbq_dead = 1'b1;
            bring_up(identified);
            fail_us = -1.0;
            while ($realtime - enable_time < 20000.0) begin
                #(8.0);
                if (dut.u_sequencer.calibration_failed) begin
                    fail_us = ($realtime - enable_time) / 1000.0;
                    break;
                end
            end
            wait_locked(10.0, lock_us);
            read_register(STATUS, status);
            read_count(count);
            report("fbq_dead", fail_us >= 0.0 && fail_us <= 5.0 && status[3] && !status[0]
                   && count == 0 && lock_us < 0.0,
                   $sformatf("failed_us = %.2f  calibration_failed = %0d  count = %0d",
                             fail_us, status[3], count));
        end

        // reference stopped while locked
        begin
            logic       identified;
            logic [7:0] status;
            real        lock_us;
            real        fall_us;
            begin_case();
            bring_up(identified);
            wait_locked(60.0, lock_us);
            #(5000.0);
            model.reference_running = 1'b0;
            wait_unlocked(1.0, fall_us);
            #(2000.0);
            model.reference_running = 1'b1;
            #(3000.0);
            read_register(STATUS, status);
            report("reference_stop", lock_us > 0.0 && fall_us >= 0.0 && fall_us <= 0.2 && status[2],
                   $sformatf("unlock_ns = %.1f  reference_lost = %0d", fall_us * 1000.0, status[2]));
        end

        // lead toggling near the clk edge
        begin_case();
        model.lead_near_edge = 1'b1;
        lock_case("lead_near_edge", 30.0);

        // no band reaches 8.0 GHz
        begin
            logic       identified;
            logic [7:0] status;
            real        lock_us;
            int         count;
            begin_case();
            model.band_offset = -1.0;
            bring_up(identified);
            wait_locked(40.0, lock_us);
            read_register(STATUS, status);
            read_count(count);
            report("band_range", lock_us < 0.0 && status[3],
                   $sformatf("calibration_failed = %0d  count = %0d", status[3], count));
        end

        // temperature and supply ramp after lock
        begin
            logic       identified;
            logic [7:0] trim_start;
            logic [7:0] trim_end;
            logic [7:0] balance_start;
            logic [7:0] balance_end;
            real        lock_us;
            real        worst_ps;
            bit         held;
            begin_case();
            bring_up(identified);
            wait_locked(60.0, lock_us);
            #(2000.0);
            read_register(TRIM, trim_start);
            read_register(BALANCE, balance_start);
            model.ramp_start     = $realtime;
            model.ramp_end       = $realtime + 150000.0;
            model.ramp_injection = 0.010;
            model.ramp_pump      = 0.4;
            model.ramp_frequency = -0.03;
            worst_ps = 0.0;
            held     = lock_us > 0.0;
            repeat (1600) begin
                #(100.0);
                if (!locked)
                    held = 1'b0;
                if (magnitude(model.static_error * 1000.0) > worst_ps)
                    worst_ps = magnitude(model.static_error * 1000.0);
            end
            read_register(TRIM, trim_end);
            read_register(BALANCE, balance_end);
            report("temperature_ramp", held && worst_ps <= 10.0,
                   $sformatf("held = %0d  worst_static_error_ps = %.2f  trim %0d to %0d  bal %0d to %0d",
                             held, worst_ps, trim_start, trim_end,
                             $signed(balance_start), $signed(balance_end)));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
