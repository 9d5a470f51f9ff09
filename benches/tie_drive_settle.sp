* tiehilo_1 outputs settling towards their DC levels after power-up

* Fixed loads (a: 1 uA, b: 10 uA, c: 100 uA) and the DC 10 % loads (s), as
* in the drive bench
xa ha la 0 0 vpwr vpwr scsparefab__tiehilo_1
xb hb lb 0 0 vpwr vpwr scsparefab__tiehilo_1
xc hc lc 0 0 vpwr vpwr scsparefab__tiehilo_1
xs hs ls 0 0 vpwr vpwr scsparefab__tiehilo_1

* Supply ramp. op takes the dc value, and tran starts from the ramp's 0 V.
vpwr vpwr 0 dc {vdd} pwl 0 0 1u {vdd} 4u {vdd}

* Current sinks, connected from the start, that fade out over the last 50 mV
* before the far rail, as in the drive bench
bha ha 0 i=1e-6*tanh(max(v(ha),0)/0.05)
bla vpwr la i=1e-6*tanh(max(v(vpwr)-v(la),0)/0.05)
bhb hb 0 i=1e-5*tanh(max(v(hb),0)/0.05)
blb vpwr lb i=1e-5*tanh(max(v(vpwr)-v(lb),0)/0.05)
bhc hc 0 i=1e-4*tanh(max(v(hc),0)/0.05)
blc vpwr lc i=1e-4*tanh(max(v(vpwr)-v(lc),0)/0.05)

* Loads in decades above 1 uA. The transient keeps each at the load that the
* DC search found.
vhs_decades hs_decades 0 dc 0
vls_decades ls_decades 0 dc 0
bhs hs 0 i=1e-6*pwr(10, v(hs_decades))*tanh(max(v(hs),0)/0.05)
bls vpwr ls i=1e-6*pwr(10, v(ls_decades))*tanh(max(v(vpwr)-v(ls),0)/0.05)

* Breakpoints only, 12 a decade from 3.3 us to the end of the run
vbreaks breaks 0 pwl
+ 0 0 3.3u 0 3.9u 0 4.7u 0 5.6u 0 6.8u 0 8.2u 0 10u 0 12u 0 15u 0
+ 18u 0 22u 0 27u 0 33u 0 39u 0 47u 0 56u 0 68u 0 82u 0 100u 0
+ 120u 0 150u 0 180u 0 220u 0 270u 0 330u 0 390u 0 470u 0 560u 0 680u 0
+ 820u 0 1m 0 1.2m 0 1.5m 0 1.8m 0 2.2m 0 2.7m 0 3.3m 0 3.9m 0 4.7m 0
+ 5.6m 0 6.8m 0 8.2m 0

.control
set num_threads=1

* DC 10 % loads and levels with VPWR held at vdd, as in the drive bench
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

* DC level of each output, in the order of the settle figures below. A
* variable carries them into the tran plot.
set levels = ( )
foreach output ha hb hc la lb lc hs ls
  let level = v({$output})
  set levels = ( $levels $&level )
end

* Power-up with every load connected from the start, then on to 10 ms.
* Steps are at most 0.2 ns up to 3.3 us, through the ramp and past the drive
* bench's readings. There the limit is lifted: with nostepsizelimit, resume
* lets ngspice take steps up to 1/50 of the run, and the breakpoints of
* vbreaks end a step at least every 22 % of the time elapsed. ngspice's
* truncation error estimate does not follow the slow discharge of the
* diode-held gates. Without the breakpoints the steps doubled to 200 us by
* 0.7 ms, and the settle times at ss moved by up to 9 % from those of a run
* held to 20 ns steps. With them none moved by more than 0.3 %. The stop
* prints "Too many iterations without convergence", which is only how
* ngspice reports a stop.
stop when time > 3.3u
tran 0.2n 10m
delete all
set nostepsizelimit
resume
unset nostepsizelimit

* The time from the start of the ramp at which each output last enters its
* band of 1 % of its DC level, between the two samples around it. An output
* still outside at the end is not settled, and its time reads the run's end.
let settle_run_ms = time[length(time) - 1]*1000
print settle_run_ms
let hi_v_1ua_wave = v(ha)
let hi_v_10ua_wave = v(hb)
let hi_v_100ua_wave = v(hc)
let lo_mv_1ua_wave = v(la)
let lo_mv_10ua_wave = v(lb)
let lo_mv_100ua_wave = v(lc)
let hi_load_10pct_ua_wave = v(hs)
let lo_load_10pct_ua_wave = v(ls)
compose dc_levels values $levels
let index = vector(length(time))
let final = length(time) - 1
let k = 0
foreach figure hi_v_1ua hi_v_10ua hi_v_100ua lo_mv_1ua lo_mv_10ua lo_mv_100ua hi_load_10pct_ua lo_load_10pct_ua
  let level = dc_levels[k]
  let off = abs({$figure}_wave - level) - 0.01*abs(level)
  let last = vecmax((off gt 0)*(index + 1)) - 1
  let {$figure}_settled = 1
  if last < 0
    let {$figure}_settle_us = 0
  else
    if last ge final
      let {$figure}_settled = 0
      let {$figure}_settle_us = settle_run_ms*1000
    else
      let outside = off[$&last]
      let inside = off[$&last + 1]
      let start = time[$&last]
      let span = time[$&last + 1] - start
      let {$figure}_settle_us = (start + span*outside/(outside - inside))*1e6
    end
  end
  print {$figure}_settle_us
  print {$figure}_settled
  let k = k + 1
end
.endc
.end
