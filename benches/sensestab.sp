cal_sense loop stability: differential and common-mode phase margins
.include $ROOT/spice/cal_sense.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Middlebrook's double injection at each loop's probe resistor (1 kohm
* rppd inside cal_sense, driver side a, load side b), without breaking
* the DC bias: a voltage source vt in series with the resistor is the
* same as a current vt/R across it (Norton), so the voltage injection is
* a 1 A current from a to b (vt = R) and the current injection is 1 A into
* b. Tv = -v_m/v_b (v_m = v_b - vt), Ti = -i_y/i_x (i_y from the driver,
* (v_a - v_b)/R; i_x into the load, i_y + 1),
* T = (Tv Ti - 1)/(Tv + Ti + 2). R is read from a bench copy of the same
* resistor at the same corner.
* Loops: the integrator's differential loop at the amplifier's gates (ga,
* gb -> gia, gib, antisymmetric injection), the sink common-mode loop
* (ncm -> ncg) and the output common-mode loop (n7 -> n7g), each while
* integrating (pre low) and in reset (pre high, strobe low).
.param prel=0
.csparam vddc={vdd}

Vdut vdd_dut 0 {vdd}
Vaux vdd_aux 0 {vdd}
Iref vdd_dut iref 20u
Vpd dpd 0 0
Xpd pd dpd vdd_aux 0 sg13g2_buf_1
Xbias iref pd vbn vcas istr ical vdd_dut 0 bias_gen
Ristr istr 0 10k
Vpre dpre 0 {prel}
Vstep dstep 0 {vdd-prel}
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
Vvcr vcrs 0 0.31
Rvcr vcrs vcr 1k
Xdut ap an bp bn vcas vcr vbn ical pre step chop strobe pd p n vdd_dut 0 cal_sense
* the comparator's inputs load p and n (clock low)
Xcmp strobe p n q qb vdd_aux 0 strongarm
* integrating: 1 Gohm across each 4 pF gives the operating point a DC
* feedback path (its pole, 40 Hz, sits far below every crossover)
Rdca xdut.fa xdut.gb 1g
Rdcb xdut.fb xdut.ga 1g
* and 1 Gohm from vcr to each held canceller gate, which is open at DC
Rha vcr xdut.xa.g3a 1g
Rhb vcr xdut.xa.g3b 1g
Rhc vcr xdut.xb.g3a 1g
Rhd vcr xdut.xb.g3b 1g
* probes: a -> b Norton sources (voltage injection), b currents
Iva xdut.ga xdut.gia dc 0 ac 0
Ivb xdut.gb xdut.gib dc 0 ac 0
Iia 0 xdut.gia dc 0 ac 0
Iib 0 xdut.gib dc 0 ac 0
Ivs xdut.ncm xdut.ncg dc 0 ac 0
Iis 0 xdut.ncg dc 0 ac 0
Ivo xdut.n7 xdut.n7g dc 0 ac 0
Iio 0 xdut.n7g dc 0 ac 0
* the probe resistor's value at this corner
Vrr rr 0 0.1
XRref rr 0 0 rppd w=1u l=3.85u

.control
let pmdm = 1000
let pmcm = 1000
let failed = 0
let ph = 0
let fails = 0
foreach pl 0 1
  if $pl > 0
    alterparam prel = $&vddc
  else
    alterparam prel = 0
  end
  reset
  op
  let rpo = 0.1/abs(i(vrr))
  set rp = "$&rpo"
  * --- differential loop
  alter @iva[acmag] = 1
  alter @ivb[acmag] = -1
  ac dec 40 1k 10g
  let vbd = v(xdut.gia) - v(xdut.gib)
  let tv = -(vbd - 2*$rp)/vbd
  set pv = "$curplot"
  alter @iva[acmag] = 0
  alter @ivb[acmag] = 0
  alter @iia[acmag] = 1
  alter @iib[acmag] = -1
  ac dec 40 1k 10g
  let iy = ((v(xdut.ga) - v(xdut.gia)) - (v(xdut.gb) - v(xdut.gib)))/$rp
  let ti = -iy/(iy + 2)
  alter @iia[acmag] = 0
  alter @iib[acmag] = 0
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
    echo "dm phase $pl: crossover_mhz = $&fcm pm_deg = $&pm"
    if pm < pmdm
      let pmdm = pm
    end
  end
  * --- sink common-mode loop
  alter @ivs[acmag] = 1
  ac dec 40 1k 10g
  let tv = -(v(xdut.ncg) - $rp)/v(xdut.ncg)
  set pv = "$curplot"
  alter @ivs[acmag] = 0
  alter @iis[acmag] = 1
  ac dec 40 1k 10g
  let iy = (v(xdut.ncm) - v(xdut.ncg))/$rp
  let ti = -iy/(iy + 1)
  alter @iis[acmag] = 0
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
    echo "sink cm phase $pl: crossover_mhz = $&fcm pm_deg = $&pm"
    if pm < pmcm
      let pmcm = pm
    end
  end
  * --- output common-mode loop
  alter @ivo[acmag] = 1
  ac dec 40 1k 10g
  let tv = -(v(xdut.n7g) - $rp)/v(xdut.n7g)
  set pv = "$curplot"
  alter @ivo[acmag] = 0
  alter @iio[acmag] = 1
  ac dec 40 1k 10g
  let iy = (v(xdut.n7) - v(xdut.n7g))/$rp
  let ti = -iy/(iy + 1)
  alter @iio[acmag] = 0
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
    echo "out cm phase $pl: crossover_mhz = $&fcm pm_deg = $&pm"
    if pm < pmcm
      let pmcm = pm
    end
  end
end
if failed > 0
  let pmdm = 0
  let pmcm = 0
end
echo "pm_dm_deg = $&pmdm"
echo "pm_cm_deg = $&pmcm"
echo "failed_measures = $&failed"
.endc
.end
