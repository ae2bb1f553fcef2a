vco bench

.include $ROOT/spice/vco.spice
.include $ROOT/spice/sampler.spice

Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.5
Cvdd vdd 0 200p
Vmeas vdd vdd_vco 0
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 0.5
Cvddd vddd 0 200p

Ibias vdd ibias 10u
Rbias vdd ibias 10Meg
XMref ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1

* forced high, then forced low from 70 ns
Vctl vctl_source 0 pwl(0 {vdd} 70n {vdd} 70.1n 0)
Rctl vctl_source vctl 200
Vctlb vctlb_source 0 pwl(0 0 70n 0 70.1n {vdd})
Rctlb vctlb_source vctlb 200
Ven en_source 0 pwl(0 0 8n 0 8.1n {vdd})
Ren en_source ring_en 200
Vclk clk_source 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
Rclk clk_source clk 50

Xvco vctl vctlb ring_en ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 vdd_vco 0 vco
Xrank ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 clk a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 vddd 0 sampler_rank_a

* three wavefronts at the start, at stages 0, 10 and 20
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0 v(ph5)={vdd} v(ph6)=0 v(ph7)={vdd}
.ic v(ph8)=0 v(ph9)={vdd} v(ph10)={vdd} v(ph11)=0 v(ph12)={vdd} v(ph13)=0 v(ph14)={vdd} v(ph15)=0
.ic v(ph16)={vdd} v(ph17)=0 v(ph18)={vdd} v(ph19)=0 v(ph20)=0 v(ph21)={vdd} v(ph22)=0 v(ph23)={vdd}
.ic v(ph24)=0 v(ph25)={vdd} v(ph26)=0 v(ph27)={vdd} v(ph28)=0 v(ph29)={vdd} v(ph30)=0

.options method=gear reltol=1e-4
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23) v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30) v(vdd) i(Vmeas) i(Vvddd)

.control
tran 200p 256n
let vmid = 0.5 * v(vdd)[0]

* wavefronts: equal neighbours at a few instants, largest count
let wavefronts = 0
let n = 0
foreach instant 12n 40n 69n 74n 150n 255n
  let n = n + 1
  let count = 0
  let position = 0
  let k = 0
  let previous = 0
  meas tran previous find v(ph30) at=$instant
  while k < 31
    let level = 0
    meas tran level find v(ph$&k) at=$instant
    if (level > vmid) eq (previous > vmid)
      let count = count + 1
      let position = k
    end
    let previous = level
    let k = k + 1
  end
  if count > wavefronts
    let wavefronts = count
  end
  if n eq 1
    let start_high = position
  end
  if n eq 4
    let start_low = position
  end
end

* each period is taken on the phase the wavefront reaches next, to keep the run short
let pick = start_high + 1 - 31 * (start_high eq 30)
let period_high = 0
let end_high = 1
meas tran period_high trig v(ph$&pick) val=$&vmid td=12n cross=1 targ v(ph$&pick) val=$&vmid td=12n cross=7
meas tran end_high when v(ph$&pick)=$&vmid td=12n cross=7
let pick = start_low + 1 - 31 * (start_low eq 30)
let period_low = 0
meas tran period_low trig v(ph$&pick) val=$&vmid td=74n cross=1 targ v(ph$&pick) val=$&vmid td=74n cross=3

let f_high = 0
let f_low = 0
let ratio = 0
if (period_high > 0) and (end_high < 70e-9)
  let f_high = 3e-6 / period_high
end
if period_low > 0
  let f_low = 1e-6 / period_low
end
if f_high > 0
  let ratio = 100 * f_low / f_high
end

let current_high = 0
let current_low = 0
let current_rank_a = 0
meas tran current_high avg i(Vmeas) from=12n to=70n
meas tran current_low avg i(Vmeas) from=74n to=256n
meas tran current_rank_a avg i(Vvddd) from=12n to=256n
let vco_high_ua = 1e6 * current_high
let vco_low_ua = 1e6 * current_low
let rank_a_ua = -1e6 * current_rank_a

echo "f_high_mhz = $&f_high"
echo "f_low_mhz = $&f_low"
echo "low_ratio_pct = $&ratio"
echo "wavefronts = $&wavefronts"
echo "vco_high_ua = $&vco_high_ua"
echo "vco_low_ua = $&vco_low_ua"
echo "rank_a_ua = $&rank_a_ua"
.endc
.end
