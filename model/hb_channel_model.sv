`timescale 1ns / 1ps

module hb_channel_model #(
    parameter real DT = 5e-9
) (
    input logic clk,
    input real vinp,
    input real vinn,
    input logic g64,
    output real vout,
    output real ref_node
);
    import hb_model_pkg::*;

    real cload, cload_v1, rsource;
    real v1, fb1, fb2, vth1, rth1, vth2, rth2, iref, rtap, rin;

    initial begin
        cload = need("cload");
        cload_v1 = need("cload_v1");
        rsource = need("rsource");
    end

    // each op-amp's input capacitance charges through the bridge's source resistance and its sense tap
    assign rin = rsource + rtap;

    hb_opamp_model #(.NAME("oa1"), .DT(DT)) oa1 (
        .clk(clk), .vp(vinn), .vn(fb1), .vth(vth1), .rth(rth1), .cload(cload_v1), .rin(rin), .out(v1));
    hb_opamp_model #(.NAME("oa2"), .DT(DT)) oa2 (
        .clk(clk), .vp(vinp), .vn(fb2), .vth(vth2), .rth(rth2), .cload(cload), .rin(rin), .out(vout));
    hb_ladder_model #(.DT(DT)) ladder (
        .clk(clk), .ref_node(ref_node), .v1(v1), .vout(vout), .g64(g64), .fb1(fb1), .fb2(fb2),
        .vth1(vth1), .rth1(rth1), .vth2(vth2), .rth2(rth2), .iref(iref), .rtap(rtap));
    hb_refbuf_model refbuf (.clk(clk), .iref(iref), .ref_node(ref_node));

    // every state at the ideal DC solution for inputs vinp0, vinn0 and the range p0 (8 or 1): ref
    // carries the string's current (ref - v1)/(64 Ru) through the buffer's resistance,
    // v1 = ref + G1 (vinn - ref) with G1 = 64/(64 - p), vout = ref + (64/p)(vinp - vinn)
    task start(input real vinp0, input real vinn0, input real p0);
        real g1, k, ref0, v10;
        g1 = 64.0 / (64.0 - p0);
        k = refbuf.rout * g1 / (64.0 * ladder.ru);
        ref0 = (refbuf.vref + k * vinn0) / (1.0 + k);
        v10 = ref0 + g1 * (vinn0 - ref0);
        refbuf.start((ref0 - v10) / (64.0 * ladder.ru));
        ladder.start(ref0, v10);
        oa1.start(v10);
        oa2.start(ref0 + (64.0 / p0) * (vinp0 - vinn0));
    endtask

    // the channel's input-referred noise density at f (Hz) and temp_c (C), V/rtHz: both op-amps'
    // input noise and the thermal noise of the two sense taps
    function automatic real input_noise(input real f, input real temp_c);
        return $sqrt(oa1.en(f) ** 2 + oa2.en(f) ** 2 + 2.0 * ladder.tap_noise(temp_c) ** 2);
    endfunction
endmodule
