// =============================================================================
// dll_ctrl.sv            Sequencer, band search, lock and standby control
// =============================================================================

`timescale 1ns / 1ps

module dll_ctrl #(
    // waits in clk_div cycles, sized at 600 MHz (6.67 ns a cycle)
    parameter int unsigned BIAS_WAIT   = 6,   // bias and precharge, 40 ns
    parameter int unsigned EMPTY_WAIT  = 6,   // disarmed line empty and vctrl precharged
    parameter int unsigned PUMP_WAIT   = 3,   // pump settled after cp_en, 20 ns
    parameter int unsigned READ_WAIT   = 5,   // arm register, first comparison, synchroniser
    parameter logic [7:0]  TIMEOUT_RST = 8'd16
) (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       standby,

    input  logic       pass,
    input  logic       lead_ok,
    input  logic       lag_ok,
    input  logic       early,
    input  logic       slip,

    output logic [1:0] band,
    output logic       preset,
    output logic       prechg,
    output logic       top,
    output logic       arm,
    output logic       cp_en,
    output logic       line_en,
    output logic       rx_en,
    output logic       spine_en,
    output logic       chk_en,
    output logic       lock,
    output logic       cal_fail,

    input  logic [1:0] cfg_addr,
    input  logic [7:0] cfg_wdata,
    input  logic       cfg_we,
    output logic [7:0] cfg_rdata
);

    // -------------------------------------------------------------------------
    // Reset release and synchronisers
    // -------------------------------------------------------------------------

    logic [1:0] rst_sync;
    logic       rst_q;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_q = rst_sync[1];

    logic [5:0] flag_meta, flag_sync;

    always_ff @(posedge clk_div or negedge rst_q) begin
        if (!rst_q) begin
            flag_meta <= '0;
            flag_sync <= '0;
        end else begin
            flag_meta <= {standby, slip, early, lag_ok, lead_ok, pass};
            flag_sync <= flag_meta;
        end
    end

    logic pass_s, early_s, slip_s, standby_s;
    assign pass_s    = flag_sync[0] & flag_sync[1] & flag_sync[2];
    assign early_s   = flag_sync[3];
    assign slip_s    = flag_sync[4];
    assign standby_s = flag_sync[5];

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic       band_force;
    logic [1:0] band_forced;
    logic [7:0] timeout;
    logic       lol;
    logic       last_early;
    logic [2:0] state_code;

    logic lol_set;

    always_ff @(posedge clk_div or negedge rst_q) begin
        if (!rst_q) begin
            band_force  <= 1'b0;
            band_forced <= 2'd0;
            timeout     <= TIMEOUT_RST;
            lol         <= 1'b0;
        end else begin
            if (cfg_we && cfg_addr == 2'd0) band_force  <= cfg_wdata[0];
            if (cfg_we && cfg_addr == 2'd1) band_forced <= cfg_wdata[1:0];
            if (cfg_we && cfg_addr == 2'd3) timeout     <= cfg_wdata;

            if (lol_set)                                       lol <= 1'b1;
            else if (cfg_we && cfg_addr == 2'd0 && cfg_wdata[1]) lol <= 1'b0;
        end
    end

    always_comb begin
        case (cfg_addr)
            2'd0:    cfg_rdata = {7'd0, band_force};
            2'd1:    cfg_rdata = {6'd0, band};
            2'd2:    cfg_rdata = {1'b0, state_code, last_early, lol, cal_fail, lock};
            default: cfg_rdata = timeout;
        endcase
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    typedef enum logic [2:0] {
        RESET   = 3'd0,
        SEARCH  = 3'd1,
        ACQUIRE = 3'd2,
        LOCKED  = 3'd3,
        STANDBY = 3'd4,
        WAKE    = 3'd5,
        FAILED  = 3'd6
    } state_t;

    // steps inside SEARCH and ACQUIRE
    typedef enum logic [1:0] {
        EMPTY = 2'd0,   // disarmed, vctrl precharged
        PUMP  = 2'd1,   // pump enabled, still disarmed
        RUN   = 2'd2    // armed
    } step_t;

    state_t      state;
    step_t       step;
    logic [10:0] count;
    logic        at_top;      // search test or acquisition starts at the window top
    logic        from_wake;   // acquisition after standby, a failure searches again
    logic        failed_once; // one acquisition has timed out
    logic [1:0]  failed_band; // and the band it timed out in
    logic        pass_prev;
    logic        fail_prev;
    logic        quiet;       // standby: pump off, then everything off

    localparam logic [10:0] BIAS_END  = 11'(BIAS_WAIT - 1);
    localparam logic [10:0] EMPTY_END = 11'(EMPTY_WAIT - 1);
    localparam logic [10:0] PUMP_END  = 11'(PUMP_WAIT - 1);
    localparam logic [10:0] READ_END  = 11'(READ_WAIT - 1);
    localparam logic [10:0] DRAIN_END = 11'(EMPTY_WAIT - PUMP_WAIT - 1);
    localparam logic [10:0] WAKE_END  = 11'(BIAS_WAIT - PUMP_WAIT - 1);

    logic [10:0] acq_limit;
    assign acq_limit  = {timeout, 3'b000};
    assign state_code = 3'(state);

    // the search starts again from band 0, or in the forced band
    task automatic start_search();
        if (band_force) begin
            state <= ACQUIRE;
            band  <= band_forced;
        end else begin
            state <= SEARCH;
            band  <= 2'd0;
        end
        step        <= EMPTY;
        at_top      <= 1'b0;
        from_wake   <= 1'b0;
        count       <= '0;
    endtask

    always_ff @(posedge clk_div or negedge rst_q) begin
        if (!rst_q) begin
            state       <= RESET;
            step        <= EMPTY;
            count       <= '0;
            band        <= 2'd0;
            at_top      <= 1'b0;
            from_wake   <= 1'b0;
            failed_once <= 1'b0;
            failed_band <= 2'd0;
            pass_prev   <= 1'b0;
            fail_prev   <= 1'b0;
            quiet       <= 1'b0;
            last_early  <= 1'b0;
            lock        <= 1'b0;
            cal_fail    <= 1'b0;
            lol_set     <= 1'b0;
        end else begin
            lol_set <= 1'b0;
            count   <= count + 1'b1;

            if (standby_s && state != STANDBY) begin
                state <= STANDBY;
                quiet <= 1'b0;
                lock  <= 1'b0;
                count <= '0;
            end else begin
                case (state)

                    RESET: if (count == BIAS_END) start_search();

                    SEARCH: case (step)
                        EMPTY: if (count == EMPTY_END) begin
                            step  <= RUN;
                            count <= '0;
                        end
                        default: if (count == READ_END) begin
                            last_early <= early_s;
                            step       <= EMPTY;
                            count      <= '0;
                            if (at_top) begin
                                // band 0 was late at v_mid
                                if (early_s) begin
                                    state <= ACQUIRE;
                                end else begin
                                    state    <= FAILED;
                                    cal_fail <= 1'b1;
                                end
                            end else if (early_s) begin
                                if (band == 2'd3) state <= ACQUIRE;
                                else              band  <= band + 1'b1;
                            end else if (band != 2'd0) begin
                                state <= ACQUIRE;
                            end else begin
                                at_top <= 1'b1;
                            end
                        end
                    endcase

                    ACQUIRE: case (step)
                        EMPTY: if (count == DRAIN_END) begin
                            step  <= PUMP;
                            count <= '0;
                        end
                        PUMP: if (count == PUMP_END) begin
                            step      <= RUN;
                            count     <= '0;
                            pass_prev <= 1'b0;
                        end
                        default: begin
                            pass_prev <= pass_s;
                            if (pass_s && pass_prev) begin
                                state       <= LOCKED;
                                lock        <= 1'b1;
                                cal_fail    <= 1'b0;
                                fail_prev   <= 1'b0;
                                at_top      <= 1'b0;
                                from_wake   <= 1'b0;
                                failed_once <= 1'b0;
                            end else if (slip_s || count == acq_limit - 11'd1) begin
                                failed_once <= !from_wake;
                                failed_band <= band;
                                if (!from_wake && failed_once && failed_band == band) begin
                                    state    <= FAILED;
                                    cal_fail <= 1'b1;
                                end else begin
                                    // after standby the reference may have moved
                                    start_search();
                                end
                            end
                        end
                    endcase

                    LOCKED: begin
                        fail_prev <= !pass_s;
                        if (slip_s || !pass_s && fail_prev) begin
                            lock      <= 1'b0;
                            lol_set   <= 1'b1;
                            state     <= ACQUIRE;
                            step      <= EMPTY;
                            at_top    <= 1'b0;
                            count     <= '0;
                        end
                    end

                    STANDBY: begin
                        quiet <= 1'b1;
                        if (!standby_s) begin
                            state <= WAKE;
                            count <= '0;
                        end
                    end

                    WAKE: if (count == WAKE_END) begin
                        state       <= ACQUIRE;
                        step        <= PUMP;
                        count       <= '0;
                        at_top      <= 1'b0;
                        from_wake   <= 1'b1;
                    end

                    default: ;  // FAILED holds until reset or standby

                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Analog controls
    // -------------------------------------------------------------------------
    // Registered, so no decode glitch reaches an analog pin. rx_en also
    // takes the standby pin itself, and while rx_on is low it follows that
    // pin alone.

    logic awake;
    logic rx_on;
    assign awake = !(state == STANDBY && quiet);

    // Wake path. clk_div comes from the reference receiver, so it stops once
    // the receiver is off in standby, and no clock edge is left to sample
    // standby falling. standby falling enables the receiver at once, without
    // a clock; the registered enable takes over on the first clk_div edges.
    assign rx_en = rx_on || !standby;

    always_ff @(posedge clk_div or negedge rst_q) begin
        if (!rst_q) begin
            preset   <= 1'b1;
            prechg   <= 1'b0;
            top      <= 1'b0;
            arm      <= 1'b0;
            cp_en    <= 1'b0;
            line_en  <= 1'b1;
            rx_on    <= 1'b1;
            spine_en <= 1'b1;
            chk_en   <= 1'b1;
        end else begin
            preset   <= state == RESET;
            prechg   <= state == WAKE || state == FAILED || state == SEARCH
                        || state == ACQUIRE && step != RUN;
            top      <= at_top && (state == SEARCH || state == ACQUIRE);
            arm      <= (state == SEARCH || state == ACQUIRE) && step == RUN
                        || state == LOCKED;
            cp_en    <= state == ACQUIRE && step != EMPTY || state == LOCKED;
            line_en  <= awake;
            rx_on    <= awake;
            spine_en <= awake;
            chk_en   <= awake;
        end
    end

endmodule
