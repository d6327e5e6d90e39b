headroom: saturation margin of every current source and cascode, no carrier, both ranges
.param vdd=1.8
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice

VDDA vdda 0 {vdd}
IREF vdda iref 20n
VRANGE range 0 {vdd}
xrx vdda 0 inp inn vcm iref range data slice wake_rx
xcoil inp inn vcm field coil emf=0
VFIELD field 0 0
CDATA data 0 5f

* thermal voltage of the run, for the weak-inversion floor
BUT ut 0 v=8.617333e-5*(temper+273.15)

* Devices are read by name, which holds on the schematic only (--schematic). headroom_measure.py
* takes each margin as vds less max(vdsat, 4 kT/q), because BSIM4's vdsat falls to 40 to 60 mV in
* weak inversion, where a drain needs about 4 kT/q for its saturated current. Self-cascodes and
* stacked units are read at their top device. Devices whose drain rests at a rail at idle
* (comparator loads, the second slicer stage, the output and peak charge limits) are left out.
.control
let pass = 0
foreach range high low
  if pass > 0
    alter VRANGE dc=0
  end
  op
  let kt = v(ut)

  * nmos current sources, cascodes and the amplifier input pairs
  foreach device xbias.xmn1t xbias.xmn2t xbias.xmn3t xamp.xmm0_01a xamp.xmm0_02a xamp.xmm0_03a
  + xamp.xmm0_04a xamp.xmc1 xamp.xmt0_01a xamp.xmt0_02a xamp.xmt0_03a xamp.xmt0_04a xamp.xmc1t
  + xamp.xmt1a_01a xamp.xmt1a_02a xamp.xmt1a_03a xamp.xmt1a_04a xamp.xmt1a_05a xamp.xmt1b_01a
  + xamp.xmt1b_02a xamp.xmt1b_03a xamp.xmt1b_04a xamp.xmt1b_05a xamp.xmt1b_06a xamp.xmt1b_07a
  + xamp.xmt1b_08a xamp.xmt1b_09a xamp.xmt1b_10a xamp.xmt1b_11a xamp.xmc1d xamp.xmt2a_01a
  + xamp.xmt2a_02a xamp.xmt2a_03a xamp.xmt2a_04a xamp.xmt2b_01a xamp.xmt2b_02a xamp.xmt2b_03a
  + xamp.xmt2b_04a xamp.xmt2b_05a xamp.xmt2b_06a xamp.xmt2b_07a xamp.xmt2b_08a xamp.xmt2b_09a
  + xamp.xmt2b_10a xamp.xmf2d xamp.xmk0a xamp.x1.xm1 xamp.x1.xm2 xamp.x2.xm1 xamp.x2.xm2 xdet.xmse
  + xdet.xmsr xslicer.xmnq xslicer.xmrl
    unlet vds vdsat
    let vds = @m.xrx.{$device}.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xrx.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    echo $range nfet $device $&vds $&vdsat $&kt >> saturation.txt
  end

  * pmos current sources and cascodes
  foreach device xbias.xmp1t xbias.xmp2t xbias.xmp4 xbias.xmp5t xamp.xmp0_01a
  + xamp.xmp0_02a xamp.xmp0_03a xamp.xmp0_04a xamp.xmp0_05a xamp.xmp0_06a xamp.xmp0_07a xamp.xmp0_08a
  + xamp.xmc1p xamp.xmb1pa_01a xamp.xmb1pa_02a xamp.xmb1pa_03a xamp.xmb1pb_01a xamp.xmb1pb_02a
  + xamp.xmb1pb_03a xamp.xmb1pb_04a xamp.xmb1pb_05a xamp.xmb1pb_06a xamp.xmb1pb_07a xamp.xmb1pb_08a
  + xamp.xmb1pb_09a xamp.xmb1pb_10a xamp.xmb1pb_11a xamp.xmd1p xamp.xmc1n xamp.xmb1na_01a
  + xamp.xmb1na_02a xamp.xmb1na_03a xamp.xmb1nb_01a xamp.xmb1nb_02a xamp.xmb1nb_03a xamp.xmb1nb_04a
  + xamp.xmb1nb_05a xamp.xmb1nb_06a xamp.xmb1nb_07a xamp.xmb1nb_08a xamp.xmb1nb_09a xamp.xmb1nb_10a
  + xamp.xmb1nb_11a xamp.xmd1n xamp.xmc2p xamp.xmb2pa_01a xamp.xmb2pb_01a xamp.xmb2pb_02a
  + xamp.xmb2pb_03a xamp.xmb2pb_04a xamp.xmb2pb_05a xamp.xmb2pb_06a xamp.xmb2pb_07a xamp.xmb2pb_08a
  + xamp.xmb2pb_09a xamp.xmb2pb_10a xamp.xmd2p xamp.xmc2n xamp.xmb2na_01a xamp.xmb2nb_01a
  + xamp.xmb2nb_02a xamp.xmb2nb_03a xamp.xmb2nb_04a xamp.xmb2nb_05a xamp.xmb2nb_06a xamp.xmb2nb_07a
  + xamp.xmb2nb_08a xamp.xmb2nb_09a xamp.xmb2nb_10a xamp.xmd2n xamp.xmv1a xamp.xmv2a xamp.xmr0a
  + xslicer.xmt1 xslicer.xmt2 xslicer.xmi1 xslicer.xmi2 xslicer.xmi3 xslicer.xmi4 xslicer.xmpn
  + xslicer.xmpp xslicer.xmpr xslicer.xmkt xslicer.xmps xslicer.xmbt
    unlet vds vdsat
    let vds = @m.xrx.{$device}.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xrx.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
    echo $range pfet $device $&vds $&vdsat $&kt >> saturation.txt
  end

  * the low-range detector current, switched off at its source in high range
  if pass > 0
    let vds = @m.xrx.xbias.xmp3t.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xrx.xbias.xmp3t.msky130_fd_pr__pfet_01v8[vdsat]
    echo $range pfet xbias.xmp3t $&vds $&vdsat $&kt >> saturation.txt
  end

  * levels that set the headroom
  echo {$range}_vcm_v = $&v(vcm)
  echo {$range}_stage1_tail_v = $&v(xrx.xamp.t1)
  echo {$range}_stage2_tail_v = $&v(xrx.xamp.t2)
  echo {$range}_stage2_gate_v = $&v(xrx.xamp.vb2)
  echo {$range}_out_v = $&v(xrx.outp)
  echo {$range}_ires_v = $&v(xrx.ires)
  echo {$range}_env_v = $&v(xrx.env)
  let pass = pass + 1
end
.endc
.end
