* tiehilo_1 output levels and drive after power-up

* Fixed loads (a: 1 uA, b: 10 uA, c: 100 uA), load ramp (r) and power-up (p)
xa ha la 0 0 vpwr vpwr scsparefab__tiehilo_1
xb hb lb 0 0 vpwr vpwr scsparefab__tiehilo_1
xc hc lc 0 0 vpwr vpwr scsparefab__tiehilo_1
xr hr lr 0 0 vpwr vpwr scsparefab__tiehilo_1
xp hp lp 0 0 vpwr vpwr scsparefab__tiehilo_1

* Supply ramp
vpwr vpwr 0 pwl 0 0 1u {vdd} 4u {vdd}

* Each load is a current sink, connected from the start, that fades out over
* the last 50 mV before the far rail. An ideal source would drag an output
* beyond the rail, both while VPWR is low and at any load the output cannot
* carry (an ideal 100 uA source switched on at 1 us held tiehilo_1's HI at
* -1.15 V at 3 us, tt). A load too heavy for an output leaves it near the far
* rail instead.
bha ha 0 i=1e-6*tanh(max(v(ha),0)/0.05)
bla vpwr la i=1e-6*tanh(max(v(vpwr)-v(la),0)/0.05)
bhb hb 0 i=1e-5*tanh(max(v(hb),0)/0.05)
blb vpwr lb i=1e-5*tanh(max(v(vpwr)-v(lb),0)/0.05)
bhc hc 0 i=1e-4*tanh(max(v(hc),0)/0.05)
blc vpwr lc i=1e-4*tanh(max(v(vpwr)-v(lc),0)/0.05)

* 1 uA until 3 us, then up tenfold every 50 ns to 100 mA at 3.25 us. At
* 100 ns a decade, tiehilo_1's 10 % loads came out at most 0.2 % higher at tt
* and ss, and conb_1's the same.
vhr hr hr_load 0
vlr vpwr lr_load 0
bhr hr_load 0 i=1e-6*pwr(10, min(max(time-3e-6,0),250e-9)/50e-9)*tanh(max(v(hr_load),0)/0.05)
blr lr_load lr i=1e-6*pwr(10, min(max(time-3e-6,0),250e-9)/50e-9)*tanh(max(v(lr_load)-v(lr),0)/0.05)

* 1 uA resistor loads, as in the tie bench, and cload on each output to the
* rail it must leave (signoff sim --at cload=...)
.param cload=0
rhp hp 0 {({vdd}-0.05)/1u}
rlp vpwr lp {({vdd}-0.05)/1u}
chp hp 0 {cload}
clp vpwr lp {cload}

* Levels 2 us after the ramp, as in the tie bench. The diode-held gates keep
* discharging slowly after this, so an earlier reading is the worse one.
* Steps are at most 0.2 ns. At 0.1 ns no figure moved by more than 0.01 %.
.control
set num_threads=1
tran 2n 3.3u 0 0.2n

meas tran hi_v_1ua find v(ha) at=3u
meas tran hi_v_10ua find v(hb) at=3u
meas tran hi_v_100ua find v(hc) at=3u
let lo_a = v(la)*1000
let lo_b = v(lb)*1000
let lo_c = v(lc)*1000
meas tran lo_mv_1ua find lo_a at=3u
meas tran lo_mv_10ua find lo_b at=3u
meas tran lo_mv_100ua find lo_c at=3u

* Load at 10 % from the rail
let hi_ramp_off = v(hr) - 0.9*v(vpwr)
let lo_ramp_off = v(lr) - 0.1*v(vpwr)
let hi_ramp_ua = i(vhr)*1e6
let lo_ramp_ua = i(vlr)*1e6
meas tran hi_load_10pct_ua find hi_ramp_ua when hi_ramp_off=0 fall=1 from=3u
meas tran lo_load_10pct_ua find lo_ramp_ua when lo_ramp_off=0 rise=1 from=3u

* VPWR at which each output enters its band for the last time during the
* ramp, 10 % of VPWR from its level. An output never outside reads 0 V, and
* one still outside at 1 us fails the measure. The search starts one sample
* before the last one outside, because $& gives the time to 5 digits only.
let index = vector(length(time))
let ramp = time le 1u
let hi_off = v(hp) - 0.9*v(vpwr)
let lo_off = 0.1*v(vpwr) - v(lp)
foreach output hi lo
  let last = vecmax(({$output}_off lt 0)*ramp*(index + 1)) - 1
  if last < 0
    let {$output}_powerup_vpwr_v = 0
    print {$output}_powerup_vpwr_v
  else
    let before = time[$&last - 1*(last gt 0)]
    meas tran {$output}_powerup_vpwr_v find v(vpwr) when {$output}_off=0 rise=1 from=$&before to=1u
  end
end
.endc
.end
