// =============================================================================
// loop_model_probe.sv    Top precharge and early flag of the loop model
// =============================================================================

`timescale 1ns / 1ps

module loop_model_probe;

    logic [1:0] band     = 2'd0;
    logic       preset   = 1'b0;
    logic       prechg   = 1'b0;
    logic       top      = 1'b0;
    logic       arm      = 1'b0;
    logic       cp_en    = 1'b0;
    logic       line_en  = 1'b1;
    logic       rx_en    = 1'b0;
    logic       spine_en = 1'b1;
    logic       chk_en   = 1'b0;
    logic       clk_div, pass, lead_ok, lag_ok, early, slip;

    loop_model analog (.*);

    real top_delay;

    // one first comparison, far end leading the period by lead_ns
    task automatic trial(input real lead_ns);
        analog.period_ns = top_delay + lead_ns;
        arm = 1'b0;
        #(4 * analog.period_ns);
        arm = 1'b1;
        #(4 * analog.period_ns);
        $display("early %0.6f %0b %0.6f", lead_ns, early, analog.vctrl);
        arm = 1'b0;
    endtask

    initial begin
        $display("index tt %0d", analog.corner_index("tt"));
        $display("index ss %0d", analog.corner_index("ss"));
        $display("index xx %0d", analog.corner_index("xx"));

        // top precharge at ss
        analog.corner    = analog.corner_index("ss");
        analog.offset_ns = 0.050;
        rx_en  = 1'b1;
        prechg = 1'b1;
        top    = 1'b1;
        #10;
        $display("top %0.6f", analog.vctrl);

        // late, early inside the offset, early beyond it
        top_delay = analog.table_delay(analog.corner, 0, analog.vctrl);
        trial(-0.010);
        trial(0.025);
        trial(0.075);
        $finish;
    end

endmodule
