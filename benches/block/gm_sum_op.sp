gm_sum folding nodes, current gain, output resistance and mirror pole
.lib @KITLIB@ @CORNER@
.temp @TEMP@
.options num_threads=1
.include @ROOT@/cells/gm_sum.spice
.param supply=@VDD@

vdd VDD 0 {supply}
vss VSS 0 0

* reference
ibias VDD nib 10u
XIB nib nib VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_nib nib VSS 5f

* summing-stage bias, as placed in gm_dac

* vbp leg
* 2.1 uA, four nib units in series
XSB1 sb_p1 nib VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB2 sb_p2 nib sb_p1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB3 sb_p3 nib sb_p2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB4 VBP nib sb_p3 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode replica, so the diode sees the top sources' vsd
XSB5 VBP VBPC sb_pd VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* one third of a top source, 2.1 uA here gives 6 uA there
XSB6 sb_pd VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2.4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vbpc leg
* 1.0 uA, four half-width nib units in series
XSB7 sb_c1 nib VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB8 sb_c2 nib sb_c1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB9 sb_c3 nib sb_c2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB10 VBPC nib sb_c3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos cascode replica at its 5 uA density
XSB11 VBPC VBPC sb_pc VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* edge of saturation, sets the top sources' vsd near 0.25 v
XSB12 sb_pc VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbnc leg
* 1.4 uA from vbp
XSB13 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2.4 ad=1.39 as=1.39 pd=10.18 ps=10.18
* nmos cascode replica at its 5 uA density
XSB14 VBNC VBNC sb_nc VSS sky130_fd_pr__nfet_01v8 W=7.5 L=3 ad=2.18 as=2.18 pd=16.08 ps=16.08
* edge of saturation, sets dp near 0.15 v
XSB15 sb_nc VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2.6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cw_sb_p1 sb_p1 VSS 1f
cw_sb_p2 sb_p2 VSS 1f
cw_sb_p3 sb_p3 VSS 1f
cw_sb_pd sb_pd VSS 2f
cw_sb_c1 sb_c1 VSS 1f
cw_sb_c2 sb_c2 VSS 1f
cw_sb_c3 sb_c3 VSS 1f
cw_sb_pc sb_pc VSS 2f
cw_sb_nc sb_nc VSS 2f
cw_sb_vbp VBP VSS 5f
cw_sb_vbpc VBPC VSS 5f
cw_sb_vbnc VBNC VSS 5f

* cell, output held at mid-supply
xsum VDD VSS DN1 DN2 DP1 DP2 VBP VBPC VBNC OUT gm_sum
vout OUT 0 dc {supply/2} ac 0

* pair currents
in1 DN1 VSS dc 0.95u
in2 DN2 VSS dc 0.95u
ip1 VDD DP1 dc 0.95u
ip2 VDD DP2 dc 0.95u

* pair drain and wire load
cload_dn1 DN1 VSS 10f
cload_dn2 DN2 VSS 10f
cload_dp1 DP1 VSS 10f
cload_dp2 DP2 VSS 10f

* small-signal test currents, the second of each pair reversed
iacn1 DN1 VSS dc 0 ac 0
iacn2 VSS DN2 dc 0 ac 0
iacp1 VDD DP1 dc 0 ac 0
iacp2 DP2 VDD dc 0 ac 0

.control
set noaskquit
let index = 0
while index < 3

  * both pairs at 0.95 uA, then one pair alone at code 63
  if index = 0
    echo case both_on
  end
  if index = 1
    alter in1 dc = 4.0u
    alter in2 dc = 4.0u
    alter ip1 dc = 0
    alter ip2 dc = 0
    echo case n_only
  end
  if index = 2
    alter in1 dc = 0
    alter in2 dc = 0
    alter ip1 dc = 4.0u
    alter ip2 dc = 4.0u
    echo case p_only
  end

  op
  let v_dn1 = v(dn1)
  let v_dn2 = v(dn2)
  let v_dp1 = v(dp1)
  let v_dp2 = v(dp2)
  let v_mirror = v(xsum.mirror)
  let v_bp = v(vbp)
  let v_bpc = v(vbpc)
  let v_bnc = v(vbnc)
  let vsd_top = @vdd[dc] - v(dn1)
  print v_dn1 v_dn2 v_dp1 v_dp2 v_mirror v_bp v_bpc v_bnc vsd_top

  let i_top = @m.xsum.xmt1.msky130_fd_pr__pfet_01v8[id]
  let i_cascode = @m.xsum.xmpc1.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_bottom1 = @m.xsum.xmb1.msky130_fd_pr__nfet_01v8[id]
  let i_bottom2 = @m.xsum.xmb2.msky130_fd_pr__nfet_01v8[id]
  let i_out_dc = i(vout)
  let i_bias = @m.xsb4.msky130_fd_pr__nfet_01v8[id] + @m.xsb10.msky130_fd_pr__nfet_01v8[id] + abs(@m.xsb13.msky130_fd_pr__pfet_01v8[id])
  print i_top i_cascode i_bottom1 i_bottom2 i_out_dc i_bias

  * headroom is v_ds - v_dsat
  let vdsat_top = abs(@m.xsum.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
  let vdsat_bottom = @m.xsum.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
  let headroom_top1 = abs(@m.xsum.xmt1.msky130_fd_pr__pfet_01v8[vds]) - vdsat_top
  let headroom_top2 = abs(@m.xsum.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsum.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
  let headroom_pcascode2 = abs(@m.xsum.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsum.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let headroom_ncascode2 = @m.xsum.xmnc2.msky130_fd_pr__nfet_01v8[vds] - @m.xsum.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]
  let headroom_bottom1 = @m.xsum.xmb1.msky130_fd_pr__nfet_01v8[vds] - vdsat_bottom
  let headroom_bottom2 = @m.xsum.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xsum.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
  print vdsat_top vdsat_bottom headroom_top1 headroom_top2 headroom_pcascode2 headroom_ncascode2 headroom_bottom1 headroom_bottom2

  * differential n and p currents, 1 a in all
  alter @iacn1[acmag] = 0.5
  alter @iacn2[acmag] = 0.5
  ac dec 20 1k 1g
  let gain_n = real(i(vout)[0])
  print gain_n
  alter @iacn1[acmag] = 0
  alter @iacn2[acmag] = 0

  alter @iacp1[acmag] = 0.5
  alter @iacp2[acmag] = 0.5
  ac dec 20 1k 1g
  let gain_p = real(i(vout)[0])
  print gain_p
  alter @iacp1[acmag] = 0
  alter @iacp2[acmag] = 0

  * one-sided currents pass the mirror, whose pole sets the -3 db point
  alter @iacp1[acmag] = 1
  ac dec 20 1k 1g
  let p_path = abs(i(vout))/abs(i(vout)[0])
  meas ac f_mirror when p_path = 0.7071
  alter @iacp1[acmag] = 0

  alter @iacn1[acmag] = 1
  ac dec 20 1k 1g
  let n_path = abs(i(vout))/abs(i(vout)[0])
  meas ac f_n_path when n_path = 0.7071
  alter @iacn1[acmag] = 0

  alter @vout[acmag] = 1
  ac dec 20 1k 1g
  let rout_meg = 1/abs(i(vout)[0])/1e6
  print rout_meg
  alter @vout[acmag] = 0

  let index = index + 1
end
quit
.endc
.end
