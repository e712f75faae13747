v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ldo.sym} 0 300 0 0 {name=xdut}
C {lab_pin.sym} -100 260 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} -100 340 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 260 0 1 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} 100 300 0 1 {name=l4 sig_type=std_logic lab=sense}
C {lab_pin.sym} 100 340 0 1 {name=l5 sig_type=std_logic lab=vref}
C {vsource.sym} -600 0 0 0 {name=vvin value="dc \{vdd\} ac 0" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l6 sig_type=std_logic lab=vin}
C {lab_pin.sym} -600 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {isource.sym} -450 0 0 0 {name=iload value="dc 10u pulse(10u 10.5u 1u 10n 10n 1 2)"}
C {lab_pin.sym} -450 -30 0 0 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} -450 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} -300 0 0 0 {name=vinject value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l10 sig_type=std_logic lab=probe}
C {lab_pin.sym} -300 30 0 0 {name=l11 sig_type=std_logic lab=vout}
C {vsource.sym} -150 0 0 0 {name=vprobe value=0 savecurrent=false}
C {lab_pin.sym} -150 -30 0 0 {name=l12 sig_type=std_logic lab=probe}
C {lab_pin.sym} -150 30 0 0 {name=l13 sig_type=std_logic lab=sense}
C {isource.sym} 0 0 0 0 {name=iinject value="dc 0 ac 0"}
C {lab_pin.sym} 0 -30 0 0 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 30 0 0 {name=l15 sig_type=std_logic lab=probe}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* loop gain by a Middlebrook probe between vout and sense, supply rejection, and ringing after a load step
.control

* loop gain at each load
* T is (Tv Ti - 1) / (Tv + Ti + 2), from one run with the voltage injected and one with the current injected.
* Where the phase of T stays above -180 degrees up to 100 MHz, gm_db is the margin at 100 MHz.
foreach load 10u 100u 1m
  alter iload dc = $load
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 10 100meg
  let tv = -v(vout) / v(probe)
  set voltage_plot = $curplot

  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 10 100meg
  let ti = i(vinject) / i(vprobe)
  let loop = (\{$voltage_plot\}.tv * ti - 1) / (\{$voltage_plot\}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi

  meas ac ugf_hz when loop_db=0 fall=1
  meas ac ugf_deg find loop_deg when loop_db=0 fall=1
  let pm_deg = 180 + ugf_deg
  print pm_deg
  meas ac gain_1k_db find loop_db at=1k
  if vecmin(loop_deg) le -180
    meas ac crossover_db find loop_db when loop_deg=-180 cross=1
    let gm_db = -crossover_db
  else
    let gm_db = -loop_db[length(loop_db) - 1]
  end
  print gm_db
end

* supply rejection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 0
alter @vvin[acmag] = 1
foreach load 10u 1m
  alter iload dc = $load
  ac dec 10 100 10meg
  let rejection_db = -db(v(vout))
  meas ac psrr_1k_db find rejection_db at=1k
  meas ac psrr_1m_db find rejection_db at=1meg
end

* ringing after a 5 % load step
* The dip is the lowest point of vout in the first 10 us after the step, the rebound the highest point from the dip to the end, and the final value the mean of the last 5 us. The rebound's height above the final value over the dip's depth below it reads 0 for a monotone recovery.
* A fast ring on a slower recovery can stay under the final value, so the swing of the first ring after the dip is taken as well, with a hysteresis of 5 % of the dip's depth. The peak is the first maximum that vout then falls below by the hysteresis, the trough the least value after it until vout rises again by the hysteresis or the run ends, and the swing is the peak less the trough over the peak less the dip. Ringing is the greater of the two figures.
option noinit
foreach load 10u 100u 1m
  let step = 1.05 * $load
  alter iload dc = $load
  alter @iload[pulse] = [ $load $&step 1u 10n 10n 1 2 ]
  tran 10n 31u
  meas tran final_v avg v(vout) from=26u to=31u
  meas tran dip_v min v(vout) from=1u to=11u
  meas tran dip_s min_at v(vout) from=1u to=11u
  meas tran rebound_v max v(vout) from=$&dip_s to=31u
  let rebound = abs(rebound_v - final_v) / abs(final_v - dip_v)

  * swing of the first ring
  * The control language has no running maximum, so the samples from the dip on are walked one by one. The count of samples before dip_s is the dip's index.
  let hysteresis_v = 0.05 * abs(final_v - dip_v)
  let sample = floor(length(time) * mean(time lt dip_s) + 0.5)
  let peak_v = dip_v
  let trough_v = dip_v
  let found = 0
  while sample < length(time)
    let level = v(vout)[sample]
    if found
      if level < trough_v
        let trough_v = level
      end
      if level > trough_v + hysteresis_v
        break
      end
    else
      if level > peak_v
        let peak_v = level
      end
      if level < peak_v - hysteresis_v
        let found = 1
        let trough_v = level
      end
    end
    let sample = sample + 1
  end
  let swing = 0
  if found
    let swing = (peak_v - trough_v) / (peak_v - dip_v)
  end

  let ringing = rebound
  if swing > rebound
    let ringing = swing
  end
  print ringing
end
.endc"}
