hydrobridge-amp op-amp characterisation, open loop with a dc servo, at the channel's operating point
.include cells.inc
.include params.inc

* bias block with the refbuf's diode on its third output
xbias vdd 0 ib1 ib2 ib3 hb_bias
xdiode ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vdd vdd 0 dc {vdd}

* oa1 and oa2 at the bridge common mode, each at its own output level in the channel
xoa1 inp1 inn1 out1 ib1 vdd 0 0 vdd vdd 0 hb_opamp
xoa2 inp2 inn2 out2 ib2 vdd 0 0 vdd vdd 0 hb_opamp
vcm cm 0 dc 0.5
vin1 inp1 cm dc 0 ac 1
vin2 inp2 cm dc 0 ac 1

* the ladder's dc current, and known load capacitances, two values in turn to fix the fit's admittance scale
iload1 0 out1 dc {iload1}
iload2 0 out2 dc {iload2}
cl1 out1 0 1p
cl2 out2 0 1p

* dc servo on the inverting inputs, open above 1 nhz
vt1 t1 0 dc {vo1}
vt2 t2 0 dc {vo2}
es1 s1 0 out1 t1 1
es2 s2 0 out2 t2 1
rs1 s1 f1 1g noisy=0
rs2 s2 f2 1g noisy=0
cs1 f1 0 1
cs2 f2 0 1
en1 inn1 cm f1 0 1
en2 inn2 cm f2 0 1

.control
set num_threads=1
op
echo "oa1_v1q = $&v(xoa1.first)"
echo "oa1_vo = $&v(out1)"
echo "oa2_v1q = $&v(xoa2.first)"
echo "oa2_vo = $&v(out2)"

* noise first, so that its plots are noise1 and noise3
noise v(out1) vin1 dec 10 10 1meg
noise v(out2) vin2 dec 10 10 1meg
setplot noise1
wrdata oa1_noise.txt inoise_spectrum
setplot noise3
wrdata oa2_noise.txt inoise_spectrum

let cload_a = @cl1[capacitance]
echo "cload_a = $&cload_a"
ac dec 20 100 300meg
wrdata oa1_ac_a.txt v(xoa1.first) v(xoa1.zero) v(out1) v(xoa1.mirror) i(vin1) v(ib1)
wrdata oa2_ac_a.txt v(xoa2.first) v(xoa2.zero) v(out2) v(xoa2.mirror) i(vin2) v(ib2)
alter cl1 = 5p
alter cl2 = 5p
let cload_b = @cl2[capacitance]
echo "cload_b = $&cload_b"
ac dec 20 100 300meg
wrdata oa1_ac_b.txt v(xoa1.first) v(xoa1.zero) v(out1) v(xoa1.mirror) i(vin1) v(ib1)
wrdata oa2_ac_b.txt v(xoa2.first) v(xoa2.zero) v(out2) v(xoa2.mirror) i(vin2) v(ib2)
echo "opamp_done = 1"
.endc
.end
