`timescale 1ns / 1ps

module hb_refbuf_model (
    input logic clk,
    input real iref,
    output real ref_node
);
    import hb_model_pkg::*;

    real vref, rout;

    initial begin
        vref = need("buf_vref");
        rout = need("buf_rout");
    end

    // ref for a string current at DC
    task start(input real iref0);
        ref_node = vref - rout * iref0;
    endtask

    // ideal source behind the output resistance
    always @(posedge clk) ref_node <= vref - rout * iref;
endmodule
