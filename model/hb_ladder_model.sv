`timescale 1ns / 1ps

module hb_ladder_model #(
    parameter real DT = 5e-9
) (
    input logic clk,
    input real ref_node,
    input real v1,
    input real vout,
    input logic g64,
    output real fb1,
    output real fb2,
    output real vth1,
    output real rth1,
    output real vth2,
    output real rth2,
    output real iref,
    output real rtap
);
    import hb_model_pkg::*;

    localparam real BOLTZMANN = 1.380649e-23;

    real ru, cl, ron;
    real vl;
    real p;  // units from v1 to the sense taps
    real decay;  // exp(-DT / tau) of the lead capacitor
    real vl_end;  // vl's end point for ref and v1 held

    initial begin
        ru = need("lad_runit");
        cl = need("lad_clead");
        ron = need("lad_ron");
        // Cl sees 56 Ru and 8 Ru in parallel, 7 Ru
        decay = $exp(-DT / (cl * 7.0 * ru));
    end

    assign p = g64 ? 1.0 : 8.0;
    // oa1's sense tap, on the lead capacitor's span
    assign fb1 = g64 ? v1 + vl / 8.0 : v1 + vl;
    // oa2's sense tap
    assign fb2 = v1 + (p / 64.0) * (vout - v1);
    // load seen by oa1 at v1: 64 Ru to vout, 56 Ru to ref through the lead capacitor's span
    assign rth1 = 1.0 / (1.0 / (64.0 * ru) + 1.0 / (56.0 * ru));
    assign vth1 = rth1 * (vout / (64.0 * ru) + (ref_node - vl) / (56.0 * ru));
    // load seen by oa2 at vout
    assign rth2 = 64.0 * ru;
    assign vth2 = v1;
    // current drawn from ref into the string
    assign iref = (ref_node - v1 - vl) / (56.0 * ru);
    // resistance behind each sense tap: the string's two sides in parallel and the switch
    assign rtap = p * (64.0 - p) / 64.0 * ru + ron;

    // vl at DC for ref and v1
    task start(input real ref0, input real v10);
        vl = (ref0 - v10) / 8.0;
    endtask

    // lead capacitor: Cl dvl/dt = (ref - v1 - vl)/(56 Ru) - vl/(8 Ru), solved exactly over the step
    always @(posedge clk) begin
        vl_end = (ref_node - v1) / 8.0;
        vl <= vl_end + (vl - vl_end) * decay;
    end

    // thermal noise density of one sense tap at temp_c (C), V/rtHz: the string's two sides in
    // parallel, p (64 - p)/64 Ru, and the range switch
    function automatic real tap_noise(input real temp_c);
        return $sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) * (p * (64.0 - p) / 64.0 * ru + ron));
    endfunction
endmodule
