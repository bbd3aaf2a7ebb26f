gm_in_sweep: gm_inputs with gm_switch, Gm over input common mode at codes 0, 24 and 63
.lib @KITLIB@ @CORNER@
.temp @TEMP@
.options num_threads=1 reltol=1e-6
.include @ROOT@/cells/gm_inputs.spice
.include @ROOT@/cells/gm_switch.spice
.param supply=@VDD@

vdd vdd 0 {supply}
vss vss 0 0

* bias stand-ins: NBIAS master of 8 n units, PBIAS diode of 8 p units at I_DAC/2
idac vdd nbias 3.80u
XBN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN7 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ipbias pbias vss 1.90u
XBP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBP2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBP3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBP4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBP5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBP6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBP7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBP8 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* inputs, 1 mV differential around vcm
vcm cm 0 {supply/2}
vdiffp inp cm 0.5m
vdiffn cm inn 0.5m

* folding nodes held where the summing stage keeps them
vdn1 dn1 0 {supply-0.25}
vdn2 dn2 0 {supply-0.25}
vdp1 dp1 0 0.15
vdp2 dp2 0 0.15

xin vdd vss inp inn nbias pbias sn sp dn1 dn2 dp1 dp2 gm_inputs
xsw vdd vss nbias pbias sn sp gm_switch

.control
save v(sn) v(sp) v(nbias) v(pbias) v(xsw.vrefn) v(xsw.vrefp) v(xsw.pmirror) v(xsw.nmirror)
save i(vdn1) i(vdn2) i(vdp1) i(vdp2) i(vdd)
save @m.xin.xtn1.msky130_fd_pr__nfet_01v8[id] @m.xin.xtp1.msky130_fd_pr__pfet_01v8[id]
save @m.xin.xtn1.msky130_fd_pr__nfet_01v8[vdsat] @m.xin.xtp1.msky130_fd_pr__pfet_01v8[vdsat]

* the sweep runs rail to rail, figures are taken from 0.1 V to VDD-0.1 V
let supply = @VDD@
let vmid = supply / 2
let npts = floor(supply / 0.01 + 0.5) + 1
let ilow = 10
let ihigh = npts - 11
let imid = floor(vmid / 0.01 + 0.5)
let istep = floor((ihigh - ilow) / 10)
echo "corner @CORNER@ temp @TEMP@ vdd $&supply"

foreach code 0 24 63
  let idacv = 67.9e-9 * (32 + $code)
  let ipv = idacv / 2
  alter idac dc = $&idacv
  alter ipbias dc = $&ipv

  * operating point at mid-supply
  alter vcm dc = $&vmid
  alter vdiffp dc = 0
  alter vdiffn dc = 0
  op
  let vrefn = v(xsw.vrefn)
  let vrefp = v(xsw.vrefp)
  let gap = vrefp - vrefn
  let isupply = -i(vdd) * 1e6
  let vsn = v(sn)
  let vsp = v(sp)
  let vnbias = v(nbias)
  let vpbias = v(pbias)
  let itailn = 4 * @m.xin.xtn1.msky130_fd_pr__nfet_01v8[id] * 1e6
  let itailp = abs(8 * @m.xin.xtp1.msky130_fd_pr__pfet_01v8[id] * 1e6)
  echo "code $code op: vrefn $&vrefn vrefp $&vrefp gap $&gap sn $&vsn sp $&vsp nbias $&vnbias pbias $&vpbias"
  echo "code $code op: tail_n_ua $&itailn tail_p_ua $&itailp isupply_ua $&isupply"

  * continuation up and down, each at both signs of the differential
  alter vdiffp dc = 0.5m
  alter vdiffn dc = 0.5m
  dc vcm 0 $&supply 0.01
  let iout = -i(vdn1) + i(vdn2) - i(vdp1) + i(vdp2)
  set up1 = $curplot
  alter vdiffp dc = -0.5m
  alter vdiffn dc = -0.5m
  dc vcm 0 $&supply 0.01
  let iout = -i(vdn1) + i(vdn2) - i(vdp1) + i(vdp2)
  set up2 = $curplot
  dc vcm $&supply 0 -0.01
  let iout = -i(vdn1) + i(vdn2) - i(vdp1) + i(vdp2)
  set down2 = $curplot
  alter vdiffp dc = 0.5m
  alter vdiffn dc = 0.5m
  dc vcm $&supply 0 -0.01
  let iout = -i(vdn1) + i(vdn2) - i(vdp1) + i(vdp2)
  set down1 = $curplot

  let n1 = length({$up1}.iout)
  let n2 = length({$up2}.iout)
  let n3 = length({$down2}.iout)
  let n4 = length({$down1}.iout)
  if n1 <> npts or n2 <> npts or n3 <> npts or n4 <> npts
    echo "code $code error: dc continuation stopped early ($&n1 $&n2 $&n3 $&n4 of $&npts points)"
  end

  * Gm as the chord between +1 mV and -1 mV, uS
  let gmup = ({$up1}.iout - {$up2}.iout) / 2m * 1e6
  let gmdown = ({$down1}.iout - {$down2}.iout) / 2m * 1e6
  let snup = {$up1}.v(sn)
  let spup = {$up1}.v(sp)
  let mpup = {$up1}.v(xsw.pmirror)
  let mnup = {$up1}.v(xsw.nmirror)
  let iddup = -{$up1}.i(vdd) * 1e6
  let idddown = -i(vdd) * 1e6
  let ip1 = {$up1}.i(vdp1) * 1e6
  let in1 = -{$up1}.i(vdn1) * 1e6
  let itn = {$up1}.@m.xin.xtn1.msky130_fd_pr__nfet_01v8[id]
  let itp = {$up1}.@m.xin.xtp1.msky130_fd_pr__pfet_01v8[id]
  let vdsatn = {$up1}.@m.xin.xtn1.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsatp = {$up1}.@m.xin.xtp1.msky130_fd_pr__pfet_01v8[vdsat]

  let gmrange = gmup[$&ilow,$&ihigh]
  let gmmid = gmup[imid]
  let gmmax = vecmax(gmrange)
  let gmmin = vecmin(gmrange)
  let ratio = gmmax / gmmin
  let snlow = snup[ilow]
  let sphigh = supply - spup[ihigh]
  let marginn = snlow - abs(vdsatn[ilow])
  let marginp = sphigh - abs(vdsatp[ihigh])
  let tailn = itn[ilow] / itn[imid]
  let tailp = itp[ihigh] / itp[imid]
  let spdp = spup[ilow] - 0.15
  let dnsn = supply - 0.25 - snup[ihigh]
  let ip1low = ip1[ilow]
  let in1high = in1[ihigh]
  let mplow = mpup[ilow]
  let mnhigh = mnup[ihigh]

  let k = 0
  let dgm = 0
  let didd = 0
  let vgm = 0
  let vidd = 0
  while k < npts
    let j = npts - 1 - k
    let d = abs(gmup[k] - gmdown[j])
    if d > dgm
      let dgm = d
      let vgm = 0.01 * k
    end
    let d = abs(iddup[k] - idddown[j])
    if d > didd
      let didd = d
      let vidd = 0.01 * k
    end
    let k = k + 1
  end

  echo "code $code gm_mid_us $&gmmid gm_max_us $&gmmax gm_min_us $&gmmin ratio $&ratio"
  echo "code $code at 0.1: sn $&snlow sn_minus_vdsat $&marginn tail_n_frac $&tailn sp_minus_dp $&spdp i_p1_ua $&ip1low mp $&mplow"
  echo "code $code at vdd-0.1: vdd_minus_sp $&sphigh minus_vdsat $&marginp tail_p_frac $&tailp dn_minus_sn $&dnsn i_n1_ua $&in1high mn $&mnhigh"
  echo "code $code up_down over 0..vdd: gm_us $&dgm at $&vgm isupply_ua $&didd at $&vidd"
  echo "code $code table: vcm gm_up_us gm_down_us sn sp isupply_ua"
  let k = ilow
  while k <= ihigh
    let j = npts - 1 - k
    let vc = 0.01 * k
    let a = gmup[k]
    let b = gmdown[j]
    let c = snup[k]
    let e = spup[k]
    let f = iddup[k]
    echo "code $code row $&vc $&a $&b $&c $&e $&f"
    if k < ihigh and k + istep > ihigh
      let k = ihigh
    else
      let k = k + istep
    end
  end
end
.endc
.end
