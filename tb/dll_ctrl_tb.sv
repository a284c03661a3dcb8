// =============================================================================
// dll_ctrl_tb.sv         Self-checking bench of dll_ctrl around the loop model
// =============================================================================

`timescale 1ns / 1ps

module dll_ctrl_tb;

    logic       rst_n;
    logic       standby;
    logic       clk_div;
    logic       pass, lead_ok, lag_ok, early, slip;
    logic [1:0] band;
    logic       preset, prechg, top, arm, cp_en, line_en, rx_en, spine_en, chk_en;
    logic       lock, cal_fail;
    logic [1:0] cfg_addr;
    logic [7:0] cfg_wdata;
    logic       cfg_we;
    logic [7:0] cfg_rdata;

    dll_ctrl dut (.*);

    loop_model analog (
        .band, .preset, .prechg, .top, .arm, .cp_en, .line_en, .rx_en, .spine_en,
        .chk_en, .clk_div, .pass, .lead_ok, .lag_ok, .early, .slip
    );

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    int  cases    = 0;
    int  failures = 0;
    int  unknown  = 0;
    int  case_start_failures = 0;
    string name;

    // clock, band and lock activity
    int  div_edges  = 0;
    int  band_moves = 0;
    real t_lock     = 0.0;
    real t_cal_fail = 0.0;
    real t_release  = 0.0;
    bit  top_seen   = 1'b0;

    always @(clk_div)    div_edges++;
    always @(band)       band_moves++;
    always @(posedge lock)     t_lock = $realtime;
    always @(posedge cal_fail) t_cal_fail = $realtime;
    always @(posedge top)      top_seen = 1'b1;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s (t = %0.1f ns, vctrl %0.3f, delay %0.3f ns, period %0.3f ns)",
                     name, what, $realtime, analog.vctrl, analog.delay_ns, analog.period_ns);
        end
    endtask

    // every output is sampled on every clk_div edge once reset has been released
    logic outputs_known;
    assign outputs_known = !$isunknown({band, preset, prechg, top, arm, cp_en, line_en, rx_en,
                                        spine_en, chk_en, lock, cal_fail, cfg_rdata});
    always @(posedge clk_div or negedge clk_div)
        if (rst_n && !outputs_known) begin
            unknown++;
            if (unknown < 5) $display("unknown output at %0.1f ns", $realtime);
        end

    // -------------------------------------------------------------------------
    // Steps
    // -------------------------------------------------------------------------

    task automatic close_case();
        if (cases > 0)
            $display("case %s %s", name, failures == case_start_failures ? "pass" : "fail");
        case_start_failures = failures;
    endtask

    task automatic start(input string case_name, input string corner, input real fref_mhz,
                         input real offset_ns = 0.0);
        close_case();
        name = case_name;
        cases++;
        analog.corner = analog.corner_index(corner);
        if (analog.corner < 0) begin
            check(1'b0, {"no loop tables for corner ", corner});
            analog.corner = 0;
        end
        analog.offset_ns = offset_ns;
        analog.period_ns = 1000.0 / fref_mhz;
        analog.pause     = 0;
        standby   = 1'b0;
        cfg_we    = 1'b0;
        cfg_addr  = 2'd2;
        cfg_wdata = 8'd0;
        rst_n     = 1'b0;
        #(5 * analog.period_ns);
        // reset must give known outputs while the clock runs
        check(!$isunknown({band, preset, arm, cp_en, lock, cal_fail}), "unknown output in reset");
        top_seen  = 1'b0;
        rst_n     = 1'b1;
        t_release = $realtime;
    endtask

    function automatic real vdd();
        return analog.VDD(analog.corner);
    endfunction

    function automatic real band_delay(input int b, input real v);
        return analog.table_delay(analog.corner, b, v);
    endfunction

    task automatic wait_lock(input real limit_ns);
        real t0;
        t0 = $realtime;
        while (!lock && !cal_fail && $realtime - t0 < limit_ns) #(analog.period_ns);
    endtask

    task automatic expect_locked(input real limit_ns);
        wait_lock(limit_ns);
        check(lock === 1'b1, "no lock");
        check(cal_fail === 1'b0, "cal_fail set");
        // let the loop settle, then it must sit at one period, not two
        #(200 * analog.period_ns);
        check(lock === 1'b1, "lock dropped");
        check(analog.delay_ns > 0.9 * analog.period_ns && analog.delay_ns < 1.1 * analog.period_ns,
              "delay not one period");
    endtask

    task automatic write_reg(input logic [1:0] addr, input logic [7:0] data);
        @(negedge clk_div);
        cfg_addr  = addr;
        cfg_wdata = data;
        cfg_we    = 1'b1;
        @(negedge clk_div);
        cfg_we    = 1'b0;
        cfg_addr  = 2'd2;
    endtask

    task automatic read_reg(input logic [1:0] addr, output logic [7:0] data);
        @(negedge clk_div);
        cfg_addr = addr;
        #1;
        data = cfg_rdata;
        cfg_addr = 2'd2;
    endtask

    // -------------------------------------------------------------------------
    // Standby and wake
    // -------------------------------------------------------------------------
    // clk_div reaches dll_ctrl only through the loop model's receiver, so it
    // must stop in standby and come back only through the IP's own rx_en.

    int  edges_rx_off;
    real t_wake;

    task automatic enter_standby();
        logic [7:0] status;
        real t_sleep;
        standby    = 1'b1;
        band_moves = 0;
        t_sleep    = $realtime;
        fork
            @(negedge rx_en);
            #(40 * analog.period_ns);
        join_any
        disable fork;
        edges_rx_off = div_edges;
        check(rx_en === 1'b0, "reference receiver still enabled in standby");
        if (rx_en === 1'b0)
            $display("wake %s: rx_en fell %0.1f ns after standby rose", name, $realtime - t_sleep);
        #(40 * analog.period_ns);
        check(lock === 1'b0, "lock held in standby");
        check(cp_en === 1'b0 && line_en === 1'b0 && spine_en === 1'b0 && chk_en === 1'b0,
              "enables on in standby");
        // the register port reads without a clock
        cfg_addr = 2'd2;
        #1;
        status = cfg_rdata;
        check(status[6:4] === 3'd4, "status does not read standby");
    endtask

    task automatic wake();
        real t_back;
        check(div_edges == edges_rx_off, "clk_div ran in standby");
        standby = 1'b0;
        t_wake  = $realtime;
        #0.01;
        check(rx_en === 1'b1, "reference receiver not enabled within 10 ps of standby falling");
        check(div_edges == edges_rx_off, "clk_div moved before the receiver was enabled");
        fork
            @(clk_div);
            #(10 * analog.period_ns);
        join_any
        disable fork;
        t_back = $realtime - t_wake;
        check(div_edges > edges_rx_off, "clk_div did not restart within ten periods");
        if (div_edges > edges_rx_off)
            $display("wake %s: clk_div back %0.3f ns after standby fell", name, t_back);
    endtask

    task automatic report_relock();
        if (lock === 1'b1 && t_lock > t_wake)
            $display("wake %s: relock %0.1f ns after standby fell, band %0d, %0d band moves",
                     name, t_lock - t_wake, band, band_moves);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    // Detector offset at ss, mean and three sigma over mismatch. The pdcp bench
    // now gives 9.36 + 3 x 9.58 = 38.1 ps (CI run of 95fe881, schematic) and gave
    // 17.2 + 3 x 19.0 = 74.2 ps before its feedback receiver was driven through
    // the spine. The larger figure is used so that the top test must clear every
    // offset measured at ss so far.
    localparam real SS_OFFSET_NS = 0.074;

    logic [7:0] data;
    logic [1:0] held;
    real        lead_low_ps, lead_top_ps;

    initial begin
        rst_n = 1'b0;
        standby = 1'b0;
        cfg_we = 1'b0;
        cfg_addr = 2'd2;
        cfg_wdata = 8'd0;

        // cold lock over the range at typical
        start("cold_400", "tt", 400.0);
        expect_locked(3000.0);
        start("cold_500", "tt", 500.0);
        expect_locked(3000.0);
        start("cold_600", "tt", 600.0);
        expect_locked(3000.0);

        // band 0 late at v_mid and early at 0.7 vdd by less than the offset, so
        // only the top test at the 0.9 vdd tap can keep it
        start("top_inside_offset", "ss", 600.0, SS_OFFSET_NS);
        lead_low_ps = 1000.0 * (analog.period_ns - band_delay(0, 0.7 * vdd()));
        lead_top_ps = 1000.0 * (analog.period_ns - band_delay(0, 0.9 * vdd()));
        $display("search %s: band 0 leads %0.1f ps at 0.7 vdd and %0.1f ps at 0.9 vdd, offset %0.1f ps",
                 name, lead_low_ps, lead_top_ps, 1000.0 * analog.offset_ns);
        check(band_delay(0, vdd() / 2.0) > analog.period_ns, "band 0 not late at v_mid");
        check(lead_low_ps > 0.0 && lead_low_ps < 1000.0 * analog.offset_ns,
              "band 0 at 0.7 vdd not early by less than the offset");
        check(lead_top_ps > 1000.0 * analog.offset_ns,
              "band 0 at 0.9 vdd not early by more than the offset");
        expect_locked(3000.0);
        check(band === 2'd0, "band 0 not kept");
        check(top_seen, "band 0 never tested at the top");
        read_reg(2'd2, data);
        check(data[3] === 1'b1, "last search test not early");
        if (lock === 1'b1)
            $display("search %s: band %0d kept, lock %0.1f ns after reset", name, band,
                     t_lock - t_release);
        if (cal_fail === 1'b1)
            $display("search %s: band %0d, cal_fail %0.1f ns after reset", name, band,
                     t_cal_fail - t_release);

        // a reference above band 0 and one below band 3
        start("above_band_0", "tt", 1000.0);
        check(band_delay(0, 0.9 * vdd()) > analog.period_ns, "band 0 reaches 1 GHz at 0.9 vdd");
        wait_lock(5000.0);
        check(cal_fail === 1'b1, "cal_fail not set above band 0");
        check(lock === 1'b0, "lock set above band 0");
        start("below_band_3", "tt", 250.0);
        wait_lock(20000.0);
        check(cal_fail === 1'b1, "cal_fail not set below band 3");
        check(lock === 1'b0, "lock set below band 3");

        // fast corner at 400 MHz, every band early at v_mid
        start("fast_400_band_3", "ff", 400.0);
        expect_locked(3000.0);
        check(band == 2'd3, "band 3 not kept");

        // loss of lock: vctrl kicked far off, lock must drop and come back
        start("loss_and_relock", "tt", 500.0);
        expect_locked(3000.0);
        analog.vctrl = analog.vctrl - 0.15;
        #(100 * analog.period_ns);
        read_reg(2'd2, data);
        check(data[2] === 1'b1, "sticky loss of lock not set");
        expect_locked(3000.0);
        write_reg(2'd0, 8'h02);
        read_reg(2'd2, data);
        check(data[2] === 1'b0, "sticky loss of lock not cleared");

        // reference pause of 25 periods
        start("pause_25", "tt", 500.0);
        expect_locked(3000.0);
        analog.pause = 25;
        #(30 * analog.period_ns);
        expect_locked(3000.0);
        read_reg(2'd2, data);
        check(data[2] === 1'b1, "the pause left no loss of lock");

        // standby and wake with the held band, no search on the way
        start("standby_wake", "tt", 500.0);
        expect_locked(3000.0);
        held = band;
        enter_standby();
        check(band === held, "band not held in standby");
        wake();
        expect_locked(1000.0);
        report_relock();
        check(band === held, "band changed on wake");
        check(band_moves == 0, "band searched on wake");

        // wake after the reference moved from 400 to 600 MHz
        start("wake_400_to_600", "tt", 400.0);
        expect_locked(3000.0);
        enter_standby();
        analog.period_ns = 1000.0 / 600.0;
        wake();
        expect_locked(5000.0);
        report_relock();

        // register port
        start("registers", "tt", 500.0);
        #(20 * analog.period_ns);
        read_reg(2'd3, data);
        check(data === 8'd16, "timeout reset value");
        write_reg(2'd3, 8'h5a);
        read_reg(2'd3, data);
        check(data === 8'h5a, "timeout write and read");
        read_reg(2'd0, data);
        check(data === 8'd0, "control reset value");
        write_reg(2'd0, 8'hfd);
        read_reg(2'd0, data);
        check(data === 8'h01, "control reserved bits read 0");
        write_reg(2'd0, 8'h00);
        expect_locked(3000.0);
        read_reg(2'd2, data);
        check(data[0] === 1'b1 && data[6:4] === 3'd3, "status lock and state");
        read_reg(2'd1, data);
        check(data[1:0] === band, "band read back");

        // forced band, written after the reset synchroniser and before the bias wait ends
        start("band_forced", "tt", 500.0);
        @(negedge clk_div);
        @(negedge clk_div);
        write_reg(2'd1, 8'd1);
        write_reg(2'd0, 8'd1);
        expect_locked(3000.0);
        check(band === 2'd1, "forced band not used");
        close_case();

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // a hang is a failure
    initial begin
        #2000000;
        $display("FAIL timeout of the whole bench");
        $display("cases = %0d", cases);
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
