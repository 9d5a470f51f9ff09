* tiehilo_1 output levels and drive after power-up and at DC

* Fixed loads (a: 1 uA, b: 10 uA, c: 100 uA), load ramp (r), DC load
* search (s) and power-up (p)
xa ha la 0 0 vpwr vpwr scsparefab__tiehilo_1
xb hb lb 0 0 vpwr vpwr scsparefab__tiehilo_1
xc hc lc 0 0 vpwr vpwr scsparefab__tiehilo_1
xr hr lr 0 0 vpwr vpwr scsparefab__tiehilo_1
xs hs ls 0 0 vpwr vpwr scsparefab__tiehilo_1
xp hp lp 0 0 vpwr vpwr scsparefab__tiehilo_1

* Supply ramp. op takes the dc value, and tran starts from the ramp's 0 V.
vpwr vpwr 0 dc {vdd} pwl 0 0 1u {vdd} 4u {vdd}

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

* Loads in decades above 1 uA, which the DC search steps
vhs_decades hs_decades 0 dc 0
vls_decades ls_decades 0 dc 0
bhs hs 0 i=1e-6*pwr(10, v(hs_decades))*tanh(max(v(hs),0)/0.05)
bls vpwr ls i=1e-6*pwr(10, v(ls_decades))*tanh(max(v(vpwr)-v(ls),0)/0.05)

* 1 uA resistor loads, as in the tie bench, and cload on each output to the
* rail it must leave (signoff sim --at cload=...)
.param cload=0
rhp hp 0 {({vdd}-0.05)/1u}
rlp vpwr lp {({vdd}-0.05)/1u}
chp hp 0 {cload}
clp vpwr lp {cload}

.control
set num_threads=1

* DC levels and 10 % loads with VPWR held at vdd, where the diode-held gates
* sit at their rails. Each load comes from a bisection over 1 uA to 100 mA,
* because a DC sweep past the load that an output can carry needs gmin
* stepping at every point in sign-off's ngspice (30 s for 500 points). 24
* halvings leave 3e-7 decade, about 1e-6 of the load.
set hi_low = 0
set hi_high = 5
set lo_low = 0
set lo_high = 5
repeat 24
  let hi_middle = ($hi_low + $hi_high)/2
  let lo_middle = ($lo_low + $lo_high)/2
  set hi_middle = "$&hi_middle"
  set lo_middle = "$&lo_middle"
  alter vhs_decades dc = $hi_middle
  alter vls_decades dc = $lo_middle
  op
  if v(hs) > 0.9*v(vpwr)
    set hi_low = $hi_middle
  else
    set hi_high = $hi_middle
  end
  if v(ls) < 0.1*v(vpwr)
    set lo_low = $lo_middle
  else
    set lo_high = $lo_middle
  end
end
let hi_decades = ($hi_low + $hi_high)/2
let lo_decades = ($lo_low + $lo_high)/2
if hi_decades < 0.001 or hi_decades > 4.999 or lo_decades < 0.001 or lo_decades > 4.999
  echo Error: a DC 10 % load is outside 1 uA to 100 mA
end
set hi_decades = "$&hi_decades"
set lo_decades = "$&lo_decades"
alter vhs_decades dc = $hi_decades
alter vls_decades dc = $lo_decades
op
let hi_load_10pct_ua_dc = 10^$hi_decades
let lo_load_10pct_ua_dc = 10^$lo_decades
let hi_v_1ua_dc = v(ha)
let hi_v_10ua_dc = v(hb)
let hi_v_100ua_dc = v(hc)
let lo_mv_1ua_dc = v(la)*1000
let lo_mv_10ua_dc = v(lb)*1000
let lo_mv_100ua_dc = v(lc)*1000
foreach figure hi_v_1ua hi_v_10ua hi_v_100ua lo_mv_1ua lo_mv_10ua lo_mv_100ua hi_load_10pct_ua lo_load_10pct_ua
  print {$figure}_dc
end

* Levels 2 us after the ramp, as in the tie bench, with every load connected
* from the start. The diode-held gates keep discharging slowly after this,
* so an earlier reading is the worse one, and the settle bench follows them
* to 10 ms. Steps are at most 0.2 ns. At 0.1 ns no figure moved by more
* than 0.01 %.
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
