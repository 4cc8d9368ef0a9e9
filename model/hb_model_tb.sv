`timescale 1ns / 1ps

module hb_model_tb;
    import hb_model_pkg::*;

    localparam real DT = 5e-9;
    localparam real PI = 3.14159265358979323846;
    localparam real CM = 0.5;

    logic clk = 1'b0;
    logic g64;
    real vinp, vinn, vout, ref_node;

    int g64_arg, record;
    longint decimate;
    real amplitude, freq, settle_us, length_us, temp_c;
    string out;
    int fd;
    longint n, settle_steps, length_steps, k;
    real vd;

    hb_channel_model #(.DT(DT)) dut (.clk(clk), .vinp(vinp), .vinn(vinn), .g64(g64), .vout(vout), .ref_node(ref_node));

    function automatic int need_int(input string key);
        int value;
        if (!$value$plusargs({key, "=%d"}, value)) begin
            $display("Error: missing plusarg +%s=N", key);
            $fatal(1, "missing plusarg +%s", key);
        end
        return value;
    endfunction

    // whether x is a number, from its exponent bits: a compiler may fold x != x to false
    function automatic bit finite(input real x);
        logic [63:0] bits;
        bits = $realtobits(x);
        return bits[62:52] != 11'h7ff;
    endfunction

    initial begin
        g64_arg = need_int("g64");
        record = need_int("record");
        decimate = longint'(need_int("decimate"));
        amplitude = need("amplitude");
        settle_us = need("settle_us");
        length_us = need("length_us");
        temp_c = need("temp_c");
        if (record == 1) freq = need("freq");
        else freq = 0.0;
        if (!$value$plusargs("out=%s", out)) begin
            $display("Error: missing plusarg +out=FILE");
            $fatal(1, "missing plusarg +out");
        end
        if (g64_arg != 0 && g64_arg != 1 || record != 0 && record != 1 || decimate < 1) begin
            $display("Error: +g64 and +record must be 0 or 1 and +decimate 1 or more");
            $fatal(1, "bad plusarg");
        end
        settle_steps = longint'(settle_us * 1e-6 / DT);  // rounds to the nearest step
        length_steps = longint'(length_us * 1e-6 / DT);
        if (settle_steps < 1 || length_steps < 2) begin
            $display("Error: +settle_us and +length_us must hold a step and two steps");
            $fatal(1, "bad plusarg");
        end
        fd = $fopen(out, "w");
        if (fd == 0) begin
            $display("Error: cannot write %s", out);
            $fatal(1, "cannot write the record");
        end
        g64 = g64_arg[0];
        vinp = CM;
        vinn = CM;
        n = 0;
        // every block has read its plusargs at time 0
        #1 dut.start(CM, CM, g64 ? 1.0 : 8.0);
        #4 forever #2.5 clk = ~clk;
    end

    // at edge n the outputs are the states at step n; the input set here holds over step n + 1
    always @(posedge clk) begin
        if (!finite(vout) || !finite(ref_node) || !finite(dut.v1)) begin
            $display("Error: NaN or infinity at step %0d: vout %g ref %g v1 %g", n, vout, ref_node, dut.v1);
            $fatal(1, "NaN");
        end
        if (vout < 0.0 || vout > 3.0) begin
            $display("Error: vout = %g V at step %0d, outside 0..3 V", vout, n);
            $fatal(1, "vout out of range");
        end
        k = n - settle_steps;
        if (k >= 0 && k % decimate == 0) $fwrite(fd, "%.9e %.9e\n", k * DT, vout - ref_node);
        if (k == length_steps - 1) begin
            $fclose(fd);
            $display("noise_10k_nv = %.6f", dut.input_noise(1e4, temp_c) * 1e9);
            $display("model_done = 1");
            $finish;
        end
        k = k + 1;
        if (k < 0) vd = 0.0;
        else if (record == 0) vd = amplitude;
        else vd = amplitude * $sin(2.0 * PI * freq * k * DT);
        vinp <= CM + vd / 2.0;
        vinn <= CM - vd / 2.0;
        n = n + 1;
    end
endmodule
