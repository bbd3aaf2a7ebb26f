gm_dac code sweep, I_DAC against code at one corner
.lib @KITLIB@ @CORNER@
.temp @TEMP@
.include @ROOT@/cells/gm_dac.spice
.options num_threads=1 reltol=1e-5 seed=1

* supply and reference
Vdd vdd 0 @VDD@
Iref vdd ibias 10u
Rref ibias 0 10meg
Cref ibias 0 1p

* code pins through 10 kOhm
Vd0 p0 0 0
Vd1 p1 0 0
Vd2 p2 0 0
Vd3 p3 0 0
Vd4 p4 0 0
Vd5 p5 0 0
Rd0 p0 d0 10k
Rd1 p1 d1 10k
Rd2 p2 d2 10k
Rd3 p3 d3 10k
Rd4 p4 d4 10k
Rd5 p5 d5 10k

* summing-stage bias ports tied off until its fragment is in
Rvbp vbp 0 1meg
Rvbpc vbpc 0 1meg
Rvbnc vbnc 0 1meg

X1 vdd 0 ibias d0 d1 d2 d3 d4 d5 nbias pbias vbp vbpc vbnc gm_dac

.save v(nbias) v(pbias) v(ibias) v(x1.vp) v(x1.vpc) v(x1.ref_mid) v(x1.fix_mid) v(x1.fix_out) v(x1.b5_mid) v(x1.b5_out)
.save @m.x1.xmn0.msky130_fd_pr__nfet_01v8[id] @m.x1.xmn1.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xmn2.msky130_fd_pr__nfet_01v8[id] @m.x1.xmn3.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xmn4.msky130_fd_pr__nfet_01v8[id] @m.x1.xmn5.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xmn6.msky130_fd_pr__nfet_01v8[id] @m.x1.xmn7.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xmp0.msky130_fd_pr__pfet_01v8[id] @m.x1.xib.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xsf_0.msky130_fd_pr__pfet_01v8[vdsat] @m.x1.xcf_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.x1.xsf_0.msky130_fd_pr__pfet_01v8[gm] @m.x1.xsf_0.msky130_fd_pr__pfet_01v8[id]
.save i(vdd)

.control
let vdd = @VDD@
let codes = vector(64)
let idac = vector(64)
let vnb = vector(64)
let vpb = vector(64)
let ipb = vector(64)
let idd = vector(64)
let nok = 0
let code = 0
while code < 64
  alter vd0 dc = vdd * (code - 2*floor(code/2))
  alter vd1 dc = vdd * (floor(code/2) - 2*floor(code/4))
  alter vd2 dc = vdd * (floor(code/4) - 2*floor(code/8))
  alter vd3 dc = vdd * (floor(code/8) - 2*floor(code/16))
  alter vd4 dc = vdd * (floor(code/16) - 2*floor(code/32))
  alter vd5 dc = vdd * floor(code/32)
  op
  if length(v(nbias)) = 1
    let nok = nok + 1
  end
  let idac[code] = @m.x1.xmn0.msky130_fd_pr__nfet_01v8[id] + @m.x1.xmn1.msky130_fd_pr__nfet_01v8[id] + @m.x1.xmn2.msky130_fd_pr__nfet_01v8[id] + @m.x1.xmn3.msky130_fd_pr__nfet_01v8[id] + @m.x1.xmn4.msky130_fd_pr__nfet_01v8[id] + @m.x1.xmn5.msky130_fd_pr__nfet_01v8[id] + @m.x1.xmn6.msky130_fd_pr__nfet_01v8[id] + @m.x1.xmn7.msky130_fd_pr__nfet_01v8[id]
  let vnb[code] = v(nbias)
  let vpb[code] = v(pbias)
  let ipb[code] = 8 * @m.x1.xmp0.msky130_fd_pr__pfet_01v8[id]
  let idd[code] = -i(vdd)
  if code = 0
    echo "op_code0 ibias_diode_ua" $&@m.x1.xib.msky130_fd_pr__nfet_01v8[id] "v_ibias" $&v(ibias) "v_vp" $&v(x1.vp) "v_vpc" $&v(x1.vpc) "v_ref_mid" $&v(x1.ref_mid)
  end
  if code = 63
    let vsd_src = vdd - v(x1.fix_mid)
    let vsd_cas = v(x1.fix_mid) - v(x1.fix_out)
    let vsd_src5 = vdd - v(x1.b5_mid)
    let vsd_cas5 = v(x1.b5_mid) - v(x1.b5_out)
    let vdsat_src = abs(@m.x1.xsf_0.msky130_fd_pr__pfet_01v8[vdsat])
    let vdsat_cas = abs(@m.x1.xcf_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let gmid = @m.x1.xsf_0.msky130_fd_pr__pfet_01v8[gm] / abs(@m.x1.xsf_0.msky130_fd_pr__pfet_01v8[id])
    echo "op_code63 v_vp" $&v(x1.vp) "v_vpc" $&v(x1.vpc) "v_fix_mid" $&v(x1.fix_mid) "v_fix_out" $&v(x1.fix_out) "v_b5_out" $&v(x1.b5_out)
    echo "margin_code63 vsd_src" $&vsd_src "vdsat_src" $&vdsat_src "vsd_cas" $&vsd_cas "vdsat_cas" $&vdsat_cas "vsd_src_bit5" $&vsd_src5 "vsd_cas_bit5" $&vsd_cas5 "unit_gm_over_id" $&gmid
  end
  let code = code + 1
end

let iu = (idac[63] - idac[0]) / 63
let iu_ideal = 67.9e-9
echo "converged_ops" $&nok "of 64"
echo "code idac ideal err_pct v_nbias v_pbias i_pbias i_vdd"
foreach c 0 1 24 31 32 63
  let ideal = iu_ideal * (32 + $c)
  let ic = idac[$c]
  let err = 100 * (ic / ideal - 1)
  let vn = vnb[$c]
  let vp = vpb[$c]
  let ip = ipb[$c]
  let id = idd[$c]
  echo "code $c" $&ic $&ideal $&err $&vn $&vp $&ip $&id
end

let steps = idac[1,63] - idac[0,62]
let dnl = steps / iu - 1
let dnlmax = maximum(abs(dnl))
let stepmin = minimum(steps)
let dnl_carry = dnl[31]
echo "iu_measured" $&iu "iu_ideal" $&iu_ideal
echo "dnl_31_32_lsb" $&dnl_carry "dnl_max_lsb" $&dnlmax "step_min" $&stepmin
let inl = (idac - idac[0]) / iu - vector(64)
let inlmax = maximum(abs(inl))
echo "inl_max_lsb" $&inlmax
if stepmin > 0
  echo "monotonic yes"
else
  echo "monotonic no"
end
.endc
.end
