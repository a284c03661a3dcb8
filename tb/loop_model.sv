// =============================================================================
// loop_model.sv          Behavioural analog loop around dll_ctrl
// =============================================================================
// Delay, pump, filter and checker tables come from the phase-domain model's
// tables of a corner (loop_tables.svh). The loop is advanced once per
// reference edge.

`timescale 1ns / 1ps

module loop_model (
    input  logic [1:0] band,
    input  logic       preset,
    input  logic       prechg,
    input  logic       top,
    input  logic       arm,
    input  logic       cp_en,
    input  logic       line_en,
    input  logic       rx_en,
    input  logic       spine_en,
    input  logic       chk_en,

    output logic       clk_div,
    output logic       pass,
    output logic       lead_ok,
    output logic       lag_ok,
    output logic       early,
    output logic       slip
);

    `include "loop_tables.svh"

    // -------------------------------------------------------------------------
    // Stimulus settings, set by the testbench
    // -------------------------------------------------------------------------

    int  corner    = 0;       // index into the tables
    real period_ns = 2.0;
    int  pause     = 0;       // reference edges still to be skipped
    real offset_ns = 0.0;     // detector offset against an early far end

    localparam real TOP_LEVEL = 0.9;   // top precharge tap of dll_lf, fraction of vdd

    // -------------------------------------------------------------------------
    // Loop state
    // -------------------------------------------------------------------------

    real vctrl;
    real delay_ns;
    real error_ns;
    logic armed;
    logic first;
    int  edges;

    function automatic int corner_index(string corner_name);
        for (int i = 0; i < NC; i++)
            if (CORNER_NAME(i) == corner_name) return i;
        return -1;
    endfunction

    function automatic real table_delay(int c, int b, real v);
        int  base;
        real x0, x1, y0, y1;
        base = (c * 4 + b) * NV;
        if (v <= TAB_V(c * NV)) return TAB_D(base);
        if (v >= TAB_V(c * NV + NV - 1)) return TAB_D(base + NV - 1);
        for (int i = 0; i < NV - 1; i++) begin
            x0 = TAB_V(c * NV + i);
            x1 = TAB_V(c * NV + i + 1);
            if (v >= x0 && v <= x1) begin
                // 1/D is close to linear in vctrl
                y0 = 1.0 / TAB_D(base + i);
                y1 = 1.0 / TAB_D(base + i + 1);
                return 1.0 / (y0 + (y1 - y0) * (v - x0) / (x1 - x0));
            end
        end
        return TAB_D(base + NV - 1);
    endfunction

    // checker window at a reference frequency, held at the table's ends
    function automatic real table_window(int c, real mhz, bit lag);
        real x0, x1, y0, y1;
        if (mhz <= CHK_MHZ(c * NW))
            return lag ? CHK_LAG(c * NW) : CHK_LEAD(c * NW);
        for (int i = 0; i < NW - 1; i++) begin
            x0 = CHK_MHZ(c * NW + i);
            x1 = CHK_MHZ(c * NW + i + 1);
            if (mhz <= x1) begin
                y0 = lag ? CHK_LAG(c * NW + i)     : CHK_LEAD(c * NW + i);
                y1 = lag ? CHK_LAG(c * NW + i + 1) : CHK_LEAD(c * NW + i + 1);
                return y0 + (y1 - y0) * (mhz - x0) / (x1 - x0);
            end
        end
        return lag ? CHK_LAG(c * NW + NW - 1) : CHK_LEAD(c * NW + NW - 1);
    endfunction

    function automatic real table_pump(int c, real v, bit up);
        int i;
        real x0, x1, y0, y1;
        if (v <= PUMP_V(c * NP)) v = PUMP_V(c * NP);
        if (v >= PUMP_V(c * NP + NP - 1)) v = PUMP_V(c * NP + NP - 1);
        for (i = 0; i < NP - 1; i++)
            if (v >= PUMP_V(c * NP + i) && v <= PUMP_V(c * NP + i + 1)) break;
        if (i >= NP - 1) i = NP - 2;
        x0 = PUMP_V(c * NP + i);
        x1 = PUMP_V(c * NP + i + 1);
        y0 = up ? PUMP_UP(c * NP + i)     : PUMP_DN(c * NP + i);
        y1 = up ? PUMP_UP(c * NP + i + 1) : PUMP_DN(c * NP + i + 1);
        return y0 + (y1 - y0) * (v - x0) / (x1 - x0);
    endfunction

    // -------------------------------------------------------------------------
    // Reference, receiver and divider
    // -------------------------------------------------------------------------
    // The reference reaches the divider only through rx_en, as in dll_core.

    logic ref_on;
    assign ref_on = rx_en;

    initial begin
        clk_div = 1'b0;
        pass    = 1'b0;
        lead_ok = 1'b0;
        lag_ok  = 1'b0;
        early   = 1'b0;
        slip    = 1'b0;
        armed   = 1'b0;
        first   = 1'b0;
        edges   = 0;
        vctrl   = 0.0;
        forever begin
            #(period_ns / 2.0);
            if (pause > 0) begin
                // the last feedback edge leaves dn high through the pause
                pause = pause - 1;
                if (armed && cp_en)
                    vctrl = vctrl - table_pump(corner, vctrl, 1'b0) * period_ns * 1e-9 / C_VCTRL(corner);
                if (vctrl < 0.0) vctrl = 0.0;
                #(period_ns / 2.0);
            end else if (ref_on) begin
                reference_edge();
                #(period_ns / 2.0);
            end else begin
                #(period_ns / 2.0);
            end
        end
    end

    task automatic reference_edge();
        real vdd, gain_i;
        vdd = VDD(corner);
        edges = edges + 1;
        if (edges % 2 == 0) clk_div = !clk_div;

        // filter
        if (preset)      vctrl = vdd;
        else if (prechg) vctrl = top ? TOP_LEVEL * vdd : vdd / 2.0;

        delay_ns = table_delay(corner, band, vctrl);

        // detector: arm is taken on a reference edge, which it ignores
        if (!arm || !line_en || !spine_en) begin
            armed = 1'b0;
            first = 1'b0;
            slip  = 1'b0;
            early = 1'b0;
            error_ns = 0.0;
        end else if (!armed) begin
            armed = 1'b1;
            first = 1'b1;
        end else begin
            if (delay_ns > 2.0 * period_ns) begin
                slip = 1'b1;
                error_ns = delay_ns - 2.0 * period_ns;
            end else begin
                error_ns = delay_ns - period_ns;
            end
            // a far end that leads by less than the offset reads late
            if (first) begin
                early = delay_ns < period_ns - offset_ns;
                first = 1'b0;
            end
            if (cp_en) begin
                gain_i = table_pump(corner, vctrl, error_ns > 0.0);
                vctrl = vctrl + gain_i * error_ns * 1e-9 / C_VCTRL(corner);
                if (vctrl > vdd) vctrl = vdd;
                if (vctrl < 0.0) vctrl = 0.0;
            end
        end

        // checker: the XNOR cannot tell one period from two
        #0.1;
        if (chk_en && armed && !first) begin
            real e;
            e = delay_ns - period_ns * $floor(delay_ns / period_ns + 0.5);
            lead_ok = e >= -table_window(corner, 1000.0 / period_ns, 1'b0);
            lag_ok  = e <= table_window(corner, 1000.0 / period_ns, 1'b1);
            pass    = lead_ok && lag_ok;
        end else begin
            lead_ok = 1'b0;
            lag_ok  = 1'b0;
            pass    = 1'b0;
        end
    endtask

endmodule
