`timescale 1ns / 1ps

module hb_opamp_model #(
    parameter string NAME = "oa1",
    parameter real DT = 5e-9
) (
    input logic clk,
    input real vp,
    input real vn,
    input real vth,
    input real rth,
    input real cload,
    input real rin,
    output real out
);
    import hb_model_pkg::*;

    localparam real PI = 3.14159265358979323846;
    localparam int N = 7;
    localparam int W = 3 * N;
    localparam int MAXPTS = 4096;

    // the output stage is relinearised when its slope has moved by this share since the last time
    localparam real RELINEARISE = 0.01;

    real gm1, r1, c1, cc, rz, gm2, r2, c2, gml, kb, fb, ff, fm, cin, v1q, voq, enw, fc;
    int npts;
    real tv1[0:MAXPTS-1];
    real tvo[0:MAXPTS-1];
    real slope[0:MAXPTS-1];
    real scale;

    // states; ub is the bias port's voltage less kb vo
    real vi, xf, xm, v1, vc, vo, ub;

    // tangent of the output stage in use
    real v1l, el, sl;

    // x[n+1] = md x[n] + pd h f[n]
    real md[0:N*N-1];
    real pd[0:N*N-1];
    real rth_used, cload_used, rin_used;
    real co;

    real g[0:N*W-1];
    real state[0:N-1];
    real drive[0:N-1];
    real next[0:N-1];
    real vd, nl, step_gain;

    function automatic real param(input string name);
        return need({NAME, "_", name});
    endfunction

    initial begin
        gm1 = param("gm1");
        r1 = param("r1");
        c1 = param("c1");
        cc = param("cc");
        rz = param("rz");
        gm2 = param("gm2");
        r2 = param("r2");
        c2 = param("c2");
        gml = param("gml");
        kb = param("kb");
        fb = param("fb");
        ff = param("ff");
        fm = param("fm");
        cin = param("cin");
        v1q = param("v1q");
        voq = param("voq");
        enw = param("enw");
        fc = param("fc");
        npts = $rtoi(param("npts") + 0.5);
        if (npts < 2 || npts > MAXPTS) begin
            $display("Error: +%s_npts=%0d lies outside 2..%0d", NAME, npts, MAXPTS);
            $fatal(1, "bad table length");
        end
        for (int k = 0; k < npts; k++) begin
            tv1[k] = param($sformatf("tv1_%0d", k));
            tvo[k] = param($sformatf("tvo_%0d", k));
            if (k > 0 && !(tv1[k] > tv1[k-1])) begin
                $display("Error: %s's transfer curve is not sorted by first-node voltage at point %0d", NAME, k);
                $fatal(1, "unsorted table");
            end
        end
        hermite_slopes();

        // the table sets the curve's shape; its slope at v1q is scaled to the AC fit's -gm2 R2
        scale = -gm2 * r2 / curve_slope(v1q);
        if (!(scale > 0.0)) begin
            $display("Error: %s's transfer curve does not fall at v1q = %g V", NAME, v1q);
            $fatal(1, "bad table");
        end
        v1l = v1q;
        el = voq;
        sl = -gm2 * r2;
        rth_used = -1.0;
        cload_used = -1.0;
        rin_used = -1.0;
    end

    // monotone cubic Hermite slopes (Fritsch and Carlson)
    function automatic void hermite_slopes();
        real d0, d1, h0, h1, w0, w1;
        slope[0] = (tvo[1] - tvo[0]) / (tv1[1] - tv1[0]);
        slope[npts-1] = (tvo[npts-1] - tvo[npts-2]) / (tv1[npts-1] - tv1[npts-2]);
        for (int k = 1; k < npts - 1; k++) begin
            h0 = tv1[k] - tv1[k-1];
            h1 = tv1[k+1] - tv1[k];
            d0 = (tvo[k] - tvo[k-1]) / h0;
            d1 = (tvo[k+1] - tvo[k]) / h1;
            if (d0 * d1 <= 0.0) slope[k] = 0.0;
            else begin
                w0 = 2.0 * h1 + h0;
                w1 = h1 + 2.0 * h0;
                slope[k] = (w0 + w1) / (w0 / d0 + w1 / d1);
            end
        end
    endfunction

    function automatic int interval(input real v);
        int low, high, mid;
        low = 0;
        high = npts - 1;
        while (high - low > 1) begin
            mid = (low + high) / 2;
            if (v < tv1[mid]) high = mid;
            else low = mid;
        end
        return low;
    endfunction

    // table value, straight with the end slopes outside the table
    function automatic real curve(input real v);
        int k;
        real h, t;
        if (v <= tv1[0]) return tvo[0] + slope[0] * (v - tv1[0]);
        if (v >= tv1[npts-1]) return tvo[npts-1] + slope[npts-1] * (v - tv1[npts-1]);
        k = interval(v);
        h = tv1[k+1] - tv1[k];
        t = (v - tv1[k]) / h;
        return (2.0 * t * t * t - 3.0 * t * t + 1.0) * tvo[k] + (t * t * t - 2.0 * t * t + t) * h * slope[k]
            + (-2.0 * t * t * t + 3.0 * t * t) * tvo[k+1] + (t * t * t - t * t) * h * slope[k+1];
    endfunction

    function automatic real curve_slope(input real v);
        int k;
        real h, t;
        if (v <= tv1[0]) return slope[0];
        if (v >= tv1[npts-1]) return slope[npts-1];
        k = interval(v);
        h = tv1[k+1] - tv1[k];
        t = (v - tv1[k]) / h;
        return (6.0 * t * t - 6.0 * t) * tvo[k] / h + (3.0 * t * t - 4.0 * t + 1.0) * slope[k]
            + (-6.0 * t * t + 6.0 * t) * tvo[k+1] / h + (3.0 * t * t - 2.0 * t) * slope[k+1];
    endfunction

    // output stage's open-circuit voltage E(v1) and its slope
    function automatic real stage(input real v);
        return voq + scale * (curve(v) - curve(v1q));
    endfunction

    function automatic real stage_slope(input real v);
        return scale * curve_slope(v);
    endfunction

    // node equations; the arguments hide the states of the same names
    function automatic real rate(input int k, input real vi, input real xf, input real xm, input real v1, input real vc,
                                 input real vo, input real ub, input real vd, input real vth, input real nl);
        real ic, vb;
        ic = (v1 - vc - vo) / rz;
        vb = ub + kb * vo;
        case (k)
            0: return (vd - vi) / (cin * rin_used);
            1: return 2.0 * PI * ff * (vi - xf);
            2: return 2.0 * PI * fm * (xf - xm);
            3: return (-(gm1 / 2.0) * (xf + xm) - (v1 - v1q) / r1 - ic) / c1;
            4: return ic / cc;
            5: return ((el + sl * (v1 - v1l) + nl - vo) / r2 + ic - (vo - vth) / rth_used - gml * vb) / co;
            default: return -2.0 * PI * fb * vb;
        endcase
    endfunction

    // md = (I - A h/2)^-1 (I + A h/2), pd = (I - A h/2)^-1, by elimination on [I - A h/2 | I + A h/2 | I]
    function automatic void discretise(input real rth_new, input real cload_new, input real rin_new);
        real a, base, pivot, factor, swap;
        int best;
        rth_used = rth_new;
        cload_used = cload_new;
        rin_used = rin_new;
        co = c2 + cload_new;
        for (int i = 0; i < N; i++) begin
            base = rate(i, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
            for (int j = 0; j < N; j++) begin
                a = rate(i, j == 0 ? 1.0 : 0.0, j == 1 ? 1.0 : 0.0, j == 2 ? 1.0 : 0.0, j == 3 ? 1.0 : 0.0,
                         j == 4 ? 1.0 : 0.0, j == 5 ? 1.0 : 0.0, j == 6 ? 1.0 : 0.0, 0.0, 0.0, 0.0) - base;
                g[i*W + j] = (i == j ? 1.0 : 0.0) - a * DT / 2.0;
                g[i*W + N + j] = (i == j ? 1.0 : 0.0) + a * DT / 2.0;
                g[i*W + 2*N + j] = (i == j ? 1.0 : 0.0);
            end
        end
        for (int c = 0; c < N; c++) begin
            best = c;
            for (int r = c + 1; r < N; r++)
                if ((g[r*W + c] < 0.0 ? -g[r*W + c] : g[r*W + c]) > (g[best*W + c] < 0.0 ? -g[best*W + c] : g[best*W + c]))
                    best = r;
            if (g[best*W + c] == 0.0) begin
                $display("Error: %s's discrete system is singular", NAME);
                $fatal(1, "singular system");
            end
            if (best != c)
                for (int j = 0; j < W; j++) begin
                    swap = g[c*W + j];
                    g[c*W + j] = g[best*W + j];
                    g[best*W + j] = swap;
                end
            pivot = g[c*W + c];
            for (int j = 0; j < W; j++) g[c*W + j] = g[c*W + j] / pivot;
            for (int r = 0; r < N; r++)
                if (r != c) begin
                    factor = g[r*W + c];
                    for (int j = 0; j < W; j++) g[r*W + j] = g[r*W + j] - factor * g[c*W + j];
                end
        end
        for (int i = 0; i < N; i++)
            for (int j = 0; j < N; j++) begin
                md[i*N + j] = g[i*W + N + j];
                pd[i*N + j] = g[i*W + 2*N + j];
            end
    endfunction

    function automatic real magnitude(input real v);
        return v < 0.0 ? -v : v;
    endfunction

    // dc point with the output at vout
    task start(input real vout);
        vi = 0.0;
        xf = 0.0;
        xm = 0.0;
        v1 = v1q;
        vc = v1q - vout;
        vo = vout;
        ub = -kb * vout;
        out = vout;
    endtask

    always @(posedge clk) begin
        if (magnitude(stage_slope(v1) - sl) > RELINEARISE * magnitude(sl)) begin
            v1l = v1;
            el = stage(v1);
            sl = stage_slope(v1);
            rth_used = -1.0;
        end
        if (rth != rth_used || cload != cload_used || rin != rin_used) discretise(rth, cload, rin);

        // the curve's departure from the tangent is explicit, so it feeds the output node back on
        // itself by h |E'(v1) - E'(v1l)| / (R2 Co) a step; relinearising keeps that far below 1
        nl = stage(v1) - (el + sl * (v1 - v1l));
        step_gain = DT * magnitude(stage_slope(v1) - sl) / (r2 * co);
        if (step_gain > 1.0) begin
            $display("Error: %s's output stage moves too fast for the explicit step: h |E'(v1) - E'(v1l)| / (R2 Co) = %.3g at v1 = %.6f V",
                     NAME, step_gain, v1);
            $fatal(1, "output stage too steep");
        end

        vd = vp - vn;
        state[0] = vi;
        state[1] = xf;
        state[2] = xm;
        state[3] = v1;
        state[4] = vc;
        state[5] = vo;
        state[6] = ub;
        for (int i = 0; i < N; i++) drive[i] = DT * rate(i, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, vd, vth, nl);
        for (int i = 0; i < N; i++) begin
            next[i] = 0.0;
            for (int j = 0; j < N; j++) next[i] = next[i] + md[i*N + j] * state[j] + pd[i*N + j] * drive[j];
        end
        vi = next[0];
        xf = next[1];
        xm = next[2];
        v1 = next[3];
        vc = next[4];
        vo = next[5];
        ub = next[6];
        out <= vo;
    end

    // input noise density, V/rtHz
    function automatic real en(input real f);
        return enw * $sqrt(1.0 + fc / f);
    endfunction
endmodule
