hydrobridge-amp chopped-mode noise, .noise listings with the choppers held in phase 1
.include ../cells/hb_top.spice
.include lib/bridge.inc
xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top

* chop low and the clock still, as bridge.inc leaves them, so that the clock generator holds phase 1

* chopping frequency and the highest harmonic of the folding sum, which must be odd
.param fchop={fclk/2} harmonics=31
.csparam fchop={fchop}
.csparam harmonics={harmonics}

* one card for every listing: band 0 lists both basebands, and band f with side -1 or 1 the odd
* harmonics' sidebands k fchop - f or k fchop + f, which lie 2 fchop apart
* the frequencies are set here, not in control lines, because $& prints six digits and would move
* the 1 Hz sidebands
.param band=0 side=1
.noise v(vout,ref) vsig lin {band == 0 ? 2 : (harmonics + 1)/2} {band == 0 ? 1 : fchop + side*band}
+ {band == 0 ? 10e3 : harmonics*fchop + side*band} 1

.control
set num_threads=1
op
.endc
.include lib/state.inc
.control

* device listings for benches/lib/chop_noise.py, chop_noise_0.txt to chop_noise_4.txt
* every run goes to a fresh noise1 and is destroyed once listed, because each one holds about
* 350 MB of device vectors
set width=8000
set numdgt=10
setplot const
let listing = 0
run
setplot noise1
let fchop_hz = const.fchop
let top_harmonic = const.harmonics
print line all > chop_noise_0.txt
foreach band 1 10e3
  foreach side -1 1
    setplot const
    destroy all
    let listing = listing + 1
    alterparam band=$band
    alterparam side=$side
    reset
    run
    setplot noise1
    let fchop_hz = const.fchop
    let top_harmonic = const.harmonics
    let number = const.listing
    print line all > chop_noise_{$&number}.txt
  end
end
.endc
.end
