// =============================================================================
// dll_ctrl_cosim.sv      dll_ctrl with one input and one output vector for d_cosim
// =============================================================================

`timescale 1ns / 1ps

module dll_ctrl_cosim (
    input  logic [18:0] din,
    output logic [20:0] dout
);

    // adc_bridge passes x between its thresholds, and 0 to x is already a
    // rising edge in Verilog, so only a clean 1 counts as 1
    logic [18:0] d;
    always_comb
        for (int i = 0; i < 19; i++) d[i] = din[i] === 1'b1;

    dll_ctrl ctrl (
        .clk_div   (d[18]),
        .rst_n     (d[17]),
        .standby   (d[16]),
        .pass      (d[15]),
        .lead_ok   (d[14]),
        .lag_ok    (d[13]),
        .early     (d[12]),
        .slip      (d[11]),
        .cfg_addr  (d[10:9]),
        .cfg_wdata (d[8:1]),
        .cfg_we    (d[0]),
        .band      (dout[20:19]),
        .preset    (dout[18]),
        .prechg    (dout[17]),
        .top       (dout[16]),
        .arm       (dout[15]),
        .cp_en     (dout[14]),
        .line_en   (dout[13]),
        .rx_en     (dout[12]),
        .spine_en  (dout[11]),
        .chk_en    (dout[10]),
        .lock      (dout[9]),
        .cal_fail  (dout[8]),
        .cfg_rdata (dout[7:0])
    );

endmodule
