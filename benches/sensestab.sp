cal_sense loop stability: differential and common-mode phase margins
.include $ROOT/spice/cal_sense.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Middlebrook's double injection at each loop's probe resistor inside
* cal_sense (driver side a, load side b), without breaking the DC bias: a
* voltage source vt in series with the resistor is the same as a current
* vt/R across it (Norton), so the voltage injection is a 1 A current from a
* to b (vt = R) and the current injection is 1 A into b. Tv = -v_m/v_b
* (v_m = v_b - vt), Ti = -i_y/i_x (i_y from the driver, (v_a - v_b)/R; i_x
* into the load, i_y + 1), T = (Tv Ti - 1)/(Tv + Ti + 2). R is read from a
* bench copy of the same resistor at the same corner.
* Loops, in the two states of the sense (integrating: pre low, chop low;
* reset, B: pre high, strobe low):
* - differential: the integrator's loop, integrating (probes: 20 ohm rsil
*   between each output and its integrating capacitor, antisymmetric
*   injection); the trim loop, in reset (1 kohm between the sampling
*   amplifier's switch and the trim's gate); in reset the integrator's
*   outputs and stage 1's are shorted, so it has no other loop there
* - common mode, in both states: the absorbers' loop (gco to gcm), stage
*   1's output loop (ocm1 to ocg1), the outputs' loop (ocm to ocg2)
* The integrating state's operating point: the trim's gate held at its level
* in reset (1 gohm), and a servo that holds the integrator's output
* difference at DC only (its filter's corner near 0.2 uHz).
.param prel=0 vtg=0.5 nzs=1
.csparam vddc={vdd}

Vdut vdd_dut 0 {vdd}
Vaux vdd_aux 0 {vdd}
Iref vdd_dut iref 20u
Vpd dpd 0 0
Xpd pd dpd vdd_aux 0 sg13g2_buf_1
Xbias iref pd vbn vcas istr ical vdd_dut 0 bias_gen
Ristr istr 0 10k
Vpre dpre 0 {prel}
Vstep dstep 0 0
Vchop dchop 0 0
Vstb dstb 0 0
Xpre pre dpre vdd_aux 0 sg13g2_buf_1
Xstep step dstep vdd_aux 0 sg13g2_buf_1
Xchop chop dchop vdd_aux 0 sg13g2_buf_1
Xstb strobe dstb vdd_aux 0 sg13g2_buf_1
* replica inputs at vbn through 1 kohm (zero step); vcr near the g3 zero
Rap vbn ap 1k
Ran vbn an 1k
Rbp vbn bp 1k
Rbn vbn bn 1k
Vvcr vcrs 0 0.3
Rvcr vcrs vcr 1k
Xdut ap an bp bn vcas vcr vbn ical pre step chop strobe pd p n vdd_dut 0 cal_sense
* the comparator's inputs load p and n (clock low)
Xcmp strobe p n q qb vdd_aux 0 strongarm
* paths for the operating points (time constants of ms or more)
Rga xdut.ga xdut.ra_p 1g
Rgb xdut.gb xdut.ra_n 1g
Rha vcr xdut.xa.g3a 1g
Rhb vcr xdut.xa.g3b 1g
Rhc vcr xdut.xb1.g3a 1g
Rhd vcr xdut.xb1.g3b 1g
Rhe vcr xdut.xb2.g3a 1g
Rhf vcr xdut.xb2.g3b 1g
Vtgh tgh 0 {vtg}
Rtg tgh xdut.tgp 1g
Esv1 sv1 0 p n {nzs}
Rsv sv1 sv2 1meg
Csv sv2 0 1
Gsv xdut.ra_n xdut.ra_p sv2 0 1
* probes: a -> b Norton sources (voltage injection), b currents
Iva p xdut.cia dc 0 ac 0
Ivb n xdut.cib dc 0 ac 0
Iia 0 xdut.cia dc 0 ac 0
Iib 0 xdut.cib dc 0 ac 0
Ivt xdut.tgs xdut.tgp dc 0 ac 0
Iit 0 xdut.tgp dc 0 ac 0
Ivs xdut.gco xdut.gcm dc 0 ac 0
Iis 0 xdut.gcm dc 0 ac 0
Iv1 xdut.ocm1 xdut.ocg1 dc 0 ac 0
Ii1 0 xdut.ocg1 dc 0 ac 0
Ivo xdut.ocm xdut.ocg2 dc 0 ac 0
Iio 0 xdut.ocg2 dc 0 ac 0
* the probe resistors' values at this corner
Vrr rr 0 0.1
XRref rr 0 0 rppd w=1u l=3.85u
Vrs rs 0 0.01
XRsref rs 0 0 rsil w=2u l=5.7u

.control
let pmdm = -1
let pmcm = -1
let nloops = 0
let failed = 0
* reset first (it sets the trim's level), then integrating
foreach pl 1 0
  if $pl > 0
    alterparam prel = $&vddc
    alterparam nzs = 0
  else
    alterparam prel = 0
    alterparam nzs = 1
    alterparam vtg = $tgl
  end
  reset
  op
  if $pl > 0
    let tg0 = v(xdut.tgp)
    set tgl = "$&tg0"
  end
  let rpo = 0.1/abs(i(vrr))
  set rp = "$&rpo"
  let rso = 0.01/abs(i(vrs))
  set rsv = "$&rso"
  if $pl = 0
    * --- the integrator's differential loop
    alter iva acmag = 1
    alter ivb acmag = -1
    ac dec 40 1k 10g
    let vbd = v(xdut.cia) - v(xdut.cib)
    let tv = -(vbd - 2*$rsv)/vbd
    set pv = "$curplot"
    alter iva acmag = 0
    alter ivb acmag = 0
    alter iia acmag = 1
    alter iib acmag = -1
    ac dec 40 1k 10g
    let iy = ((v(p) - v(xdut.cia)) - (v(n) - v(xdut.cib)))/$rsv
    let ti = -iy/(iy + 2)
    alter iia acmag = 0
    alter iib acmag = 0
    let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
    let mag = abs(tl)
    let phd = 180/pi*cph(tl)
    let fc = -1
    meas ac fc when mag=1 fall=last
    if fc < 0
      let failed = failed + 1
    else
      meas ac phc find phd at=$&fc
      let pm = 180 + phc
      let fcm = fc/1e6
      echo "integrator dm: crossover_mhz = $&fcm pm_deg = $&pm"
      if pmdm < 0 | pm < pmdm
        let pmdm = pm
      end
    end
  else
    * --- the trim loop (reset)
    alter ivt acmag = 1
    ac dec 40 1k 10g
    let tv = -(v(xdut.tgp) - $rp)/v(xdut.tgp)
    set pv = "$curplot"
    alter ivt acmag = 0
    alter iit acmag = 1
    ac dec 40 1k 10g
    let iy = (v(xdut.tgs) - v(xdut.tgp))/$rp
    let ti = -iy/(iy + 1)
    alter iit acmag = 0
    let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
    let mag = abs(tl)
    let phd = 180/pi*cph(tl)
    let fc = -1
    meas ac fc when mag=1 fall=last
    if fc < 0
      let failed = failed + 1
    else
      meas ac phc find phd at=$&fc
      let pm = 180 + phc
      let fcm = fc/1e6
      echo "trim dm (reset): crossover_mhz = $&fcm pm_deg = $&pm"
      if pmdm < 0 | pm < pmdm
        let pmdm = pm
      end
    end
  end
  * --- common-mode loop: the absorbers (gco to gcm)
  alter ivs acmag = 1
  ac dec 40 1k 10g
  let tv = -(v(xdut.gcm) - $rp)/v(xdut.gcm)
  set pv = "$curplot"
  alter ivs acmag = 0
  alter iis acmag = 1
  ac dec 40 1k 10g
  let iy = (v(xdut.gco) - v(xdut.gcm))/$rp
  let ti = -iy/(iy + 1)
  alter iis acmag = 0
  let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let mag = abs(tl)
  let phd = 180/pi*cph(tl)
  let fc = -1
  meas ac fc when mag=1 fall=last
  if fc < 0
    let failed = failed + 1
  else
    meas ac phc find phd at=$&fc
    let pm = 180 + phc
    let fcm = fc/1e6
    echo "cm absorbers state $pl: crossover_mhz = $&fcm pm_deg = $&pm"
    if pmcm < 0 | pm < pmcm
      let pmcm = pm
    end
  end
  * --- common-mode loop: stage 1's output (ocm1 to ocg1)
  alter iv1 acmag = 1
  ac dec 40 1k 10g
  let tv = -(v(xdut.ocg1) - $rp)/v(xdut.ocg1)
  set pv = "$curplot"
  alter iv1 acmag = 0
  alter ii1 acmag = 1
  ac dec 40 1k 10g
  let iy = (v(xdut.ocm1) - v(xdut.ocg1))/$rp
  let ti = -iy/(iy + 1)
  alter ii1 acmag = 0
  let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let mag = abs(tl)
  let phd = 180/pi*cph(tl)
  let fc = -1
  meas ac fc when mag=1 fall=last
  if fc < 0
    let failed = failed + 1
  else
    meas ac phc find phd at=$&fc
    let pm = 180 + phc
    let fcm = fc/1e6
    echo "cm stage1_out state $pl: crossover_mhz = $&fcm pm_deg = $&pm"
    if pmcm < 0 | pm < pmcm
      let pmcm = pm
    end
  end
  * --- common-mode loop: the outputs (ocm to ocg2)
  alter ivo acmag = 1
  ac dec 40 1k 10g
  let tv = -(v(xdut.ocg2) - $rp)/v(xdut.ocg2)
  set pv = "$curplot"
  alter ivo acmag = 0
  alter iio acmag = 1
  ac dec 40 1k 10g
  let iy = (v(xdut.ocm) - v(xdut.ocg2))/$rp
  let ti = -iy/(iy + 1)
  alter iio acmag = 0
  let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let mag = abs(tl)
  let phd = 180/pi*cph(tl)
  let fc = -1
  meas ac fc when mag=1 fall=last
  if fc < 0
    let failed = failed + 1
  else
    meas ac phc find phd at=$&fc
    let pm = 180 + phc
    let fcm = fc/1e6
    echo "cm outputs state $pl: crossover_mhz = $&fcm pm_deg = $&pm"
    if pmcm < 0 | pm < pmcm
      let pmcm = pm
    end
  end
end
if failed > 0 | pmdm < 0 | pmcm < 0
  let pmdm = 0
  let pmcm = 0
end
echo "pm_dm_deg = $&pmdm"
echo "pm_cm_deg = $&pmcm"
echo "failed_measures = $&failed"
.endc
.end
