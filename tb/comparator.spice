comparator offset, memory and decision time
* The default reltol leaves errors of a few mV on the latch nodes, so decisions near
* the crossing chatter. Tighten it. The settings here and the 0.5 ns maximum step in
* the control block passed the check in the comparator convergence note.
.option num_threads=1 reltol=1e-5

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcmp vdd_cmp 0 {vdd}

* bias as on chip
xb1 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xb2 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xb3 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xb4 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
ibias vb 0 25u
xcb vb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1

* Each run holds the trim current difference at ifrom for two strobes, then ramps it
* to ito. A nonzero ilarge adds 50 mV at every other strobe, so each small input
* follows a large one of the other sign, as the first trial after a far one does.
.param strobes=40 period=50n
.param ifrom=0 ito=0 ilarge=0
.param tramp={2*period} tend={(strobes+2)*period}

* input ladders: trim currents into 1 kOhm and 2 pF
ip 0 inp 50u
in 0 inn 50u
iramp inn inp pwl(0 {ifrom} {tramp + 25n} {ifrom} {tend + 25n} {ito})
ilarge inn inp pulse(0 {ilarge} {tramp + 25.5n} 1n 1n 49n {2*period})
xrp inp 0 0 sky130_fd_pr__res_high_po w=5.73 l=17
xrn inn 0 0 sky130_fd_pr__res_high_po w=5.73 l=17
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mf=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mf=1

* clock, enable and swap through source resistance
vclk clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n {period})
rclk clk_src clk 200
ven en_src 0 {vdd}
ren en_src en 1k
rswap swap 0 1k

* comparator and its load
xpre inp inn swap en vb outp outn vdd_cmp vss liltrim_preamp
xlat outp outn clk en out vdd_cmp vss liltrim_latch
xload out vss vss vdd vdd out_load sky130_fd_sc_hd__inv_1

.save v(vdd) v(inp) v(inn) v(clk) v(out) v(xlat.side_p) v(xlat.side_n) i(vcmp)

.control
set wr_vecnames
set wr_singlescale
let strobes = 40
let tstep = 0.1n
let tmax = 0.5n
let tend = (strobes + 2) * 50n

* runs: coarse ramp of 8 mV, fine ramps up and down, then each after large inputs
let ifrom = 0 * vector(5)
let ito = 0 * vector(5)
let ilarge = 0 * vector(5)
let ifrom[0] = -2u
let ito[0] = 2u
let coarse_at = 0
let up_at = 0
let settled_slope = 0
let settled_zero = 0
let failed = 0

let run = 0
while run < 5
  * center the fine ramps on the coarse crossing, 0.3 mV wide
  if run = 1
    let ifrom[1] = coarse_at - 0.075u
    let ito[1] = coarse_at + 0.075u
  end

  * center the rest on the up crossing, 0.12 mV wide
  if run = 2
    let ifrom[2] = up_at + 0.03u
    let ito[2] = up_at - 0.03u
    let ifrom[3] = up_at - 0.03u
    let ito[3] = up_at + 0.03u
    let ilarge[3] = -25u
    let ifrom[4] = up_at + 0.03u
    let ito[4] = up_at - 0.03u
    let ilarge[4] = 25u
  end
  let a = ifrom[run]
  let b = ito[run]
  let c = ilarge[run]
  alterparam ifrom = $&a
  alterparam ito = $&b
  alterparam ilarge = $&c
  reset
  tran $&tstep $&tend 0 $&tmax
  let half = v(vdd)[0] / 2
  let rail = 0.8 * v(vdd)[0]
  let vdiff = v(inp) - v(inn)
  let spread = abs(v(xlat.side_p) - v(xlat.side_n))

  * sample each strobe after the two holds
  let ramp = 0 * vector(strobes)
  let source = 0 * vector(strobes)
  let decision = 0 * vector(strobes)
  let delay = 0 * vector(strobes)
  let kind = 0 * vector(strobes)
  let k = 0
  while k < strobes
    let tstrobe = 125n + k * 50n
    let tread = tstrobe + 24n
    let tclk = -1
    let tdone = -1
    let tfrom = tstrobe - 1n
    let tto = tstrobe + 2n
    meas tran vin find vdiff at=$&tstrobe
    meas tran vout find v(out) at=$&tread
    meas tran tclk when v(clk)=$&half rise=1 from=$&tfrom to=$&tto
    meas tran tdone when spread=$&rail rise=1 from=$&tstrobe to=$&tread
    let ramp[k] = vin * 1e3
    let source[k] = a + (b - a) * k / strobes
    let decision[k] = vout gt half
    if tclk < 0 or tdone < 0
      let failed = failed + 1
      let delay[k] = 1000
    else
      let delay[k] = (tdone - tclk) * 1e9
    end
    if c ne 0 and k > 0
      let kind[k] = 2 - (k % 2)
    end
    if kind[k] = 2
      let ramp[k] = settled_zero + settled_slope * source[k]
    end
    let k = k + 1
  end

  * place the coarse and up crossings in source current
  let zeros = strobes - mean(decision) * strobes
  if run = 0 and zeros > 0 and zeros < strobes
    let coarse_at = a + (b - a) * (zeros - 0.5) / strobes
  end
  if run = 1 and zeros > 0 and zeros < strobes
    let up_at = a + (b - a) * (zeros - 0.5) / strobes
  end

  * Calibrate the settled input against the source on the slow plain ramp. A small input
  * after a large one is taken at this settled value, so a residue that the comparator
  * leaves on its own inputs counts as memory.
  if run = 1
    let settled_slope = (ramp[strobes - 1] - ramp[0]) / (source[strobes - 1] - source[0])
    let settled_zero = ramp[0] - settled_slope * source[0]
  end

  * write this run's record
  setscale ramp
  if run = 0
    wrdata comparator_coarse.txt decision delay kind
  end
  if run = 1
    wrdata comparator_up.txt decision delay kind
  end
  if run = 2
    wrdata comparator_down.txt decision delay kind
  end
  if run = 3
    wrdata comparator_up_after_low.txt decision delay kind
  end
  if run = 4
    wrdata comparator_down_after_high.txt decision delay kind
  end
  let run = run + 1
end

* current in trim mode
meas tran itrim avg i(vcmp) from=1u to=2u
let trim_ua = -itrim * 1e6
echo "trim_ua = $&trim_ua"
echo "timing_failures = $&failed"

shell tclsh $ROOT/meas/offset.tcl comparator
.endc
.end
