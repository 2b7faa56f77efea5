* Phase margin at each loop_probe by double injection, in Tian's form of Middlebrook's method: one ac
* with the test voltage, one with the test current, and with A, B the current through the break and
* the voltage at a in the first, C, D the same in the second,
*   T = 1/(1 + 2(AD - BC) + B - C) - 1.
* Before it, set probes (loop_probe instance paths), margins (a name for each) and injections (an
* index each: probes with the same index are injected in the same two runs, so they must be apart in
* ac). It leaves pm_NAME_deg and ugb_NAME_mhz in the current plot of each probe's current run, and
* margin_least (deg), margin_name and margin_plot. A loop whose gain never crosses unity has no margin:
* it sets margin_least to none, so that a figure taken from it fails.
.control
set margin_broken = 0
set margin_least = 1000
set margin_name = none
set margin_plot = none
set margin_done = 0
set row = 0
foreach probe $probes
  let row = $row + 1
  set row = "$&row"
  set name = $margins[$row]
  set injection = $injections[$row]

  * the two runs of this injection, each with every probe of the injection driven
  if $injection ne $margin_done
    foreach kind v i
      set k = 0
      foreach other $probes
        let k = $k + 1
        set k = "$&k"
        if $injections[$k] = $injection
          alter @{$kind}.{$other}.{$kind}inj[acmag] = 1
        end
      end
      ac dec 40 10k 1g
      set k = 0
      foreach other $probes
        let k = $k + 1
        set k = "$&k"
        if $injections[$k] = $injection
          alter @{$kind}.{$other}.{$kind}inj[acmag] = 0
        end
      end
      set run_{$kind} = $curplot
    end
    set margin_done = $injection
  end

  setplot $run_v
  let tian_a = -v.{$probe}.vinj#branch
  let tian_b = v({$probe}.m)
  setplot $run_i
  let tian_a = {$run_v}.tian_a
  let tian_b = {$run_v}.tian_b
  let tian_c = -v.{$probe}.vinj#branch
  let tian_d = v({$probe}.m)
  let loopgain = 1/(1 + 2*(tian_a*tian_d - tian_b*tian_c) + tian_b - tian_c) - 1
  let gain = abs(loopgain)
  let phase = 180/pi*cph(loopgain)

  * the margin at every unity crossing, as the angle between T and -1 on the principal branch; the least is kept
  let points = length(gain)
  let g0 = gain[0,points-2] - 1
  let g1 = gain[1,points-1] - 1
  let p0 = phase[0,points-2]
  let p1 = phase[1,points-1]
  let f0 = real(frequency[0,points-2])
  let f1 = real(frequency[1,points-1])
  let cross = (g0*g1 le 0) and (g0 ne g1)
  let share = g0/(g0 - g1 + (g0 eq g1))
  let angle = p0 + share*(p1 - p0)
  let angle = angle - 360*floor((angle + 180)/360)
  let margin_all = cross*(180 - abs(angle)) + (1 - cross)*1000
  let pm = vecmin(margin_all)
  let crossings = mean(cross)*length(cross)
  let ugb = vecmax((margin_all eq pm)*(f0 + share*(f1 - f0)))
  if crossings lt 1
    echo "loop_margin: $name: the loop gain never crosses unity"
    set margin_broken = 1
  else
    let pm_{$name}_deg = pm
    let ugb_{$name}_mhz = ugb/1e6
    print pm_{$name}_deg ugb_{$name}_mhz
    if pm lt $margin_least
      set margin_least = "$&pm"
      set margin_name = $name
      set margin_plot = $curplot
    end
  end
end
if $margin_broken = 1
  set margin_least = none
end
.endc
