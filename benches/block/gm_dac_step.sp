gm_dac carry step, code 31 to 32 and back with 1 ns edges
.lib @KITLIB@ @CORNER@
.temp @TEMP@
.include @ROOT@/cells/gm_dac.spice
.options num_threads=1

.param vdd=@VDD@

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Rref ibias 0 10meg
Cref ibias 0 1p

* code pins through 10 kOhm, 31 -> 32 at 1 us, back at 8 us
Vlow plow 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 8u 0 8.001u {vdd})
Vhigh phigh 0 pwl(0 0 1u 0 1.001u {vdd} 8u {vdd} 8.001u 0)
Rd0 plow d0 10k
Rd1 plow d1 10k
Rd2 plow d2 10k
Rd3 plow d3 10k
Rd4 plow d4 10k
Rd5 phigh d5 10k

Rvbp vbp 0 1meg
Rvbpc vbpc 0 1meg
Rvbnc vbnc 0 1meg

X1 vdd 0 ibias d0 d1 d2 d3 d4 d5 nbias pbias vbp vbpc vbnc gm_dac

* tail loads, 4 n units on NBIAS and 8 p units on PBIAS
Vtn tn 0 0.5
Vtp tp 0 {vdd-0.5}
XLN0 tn nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLN1 tn nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLN2 tn nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLN3 tn nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLP0 tp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLP1 tp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLP2 tp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLP3 tp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLP4 tp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLP5 tp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLP6 tp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLP7 tp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(nbias) v(pbias) i(vtn) i(vtp) v(d5) v(x1.dt5) v(x1.db0)

.control
tran 1n 15u
let itail_n = -i(vtn)
let itail_p = i(vtp)
meas tran in31 avg itail_n from=0.8u to=0.99u
meas tran in32 avg itail_n from=7u to=7.99u
meas tran in31b avg itail_n from=14u to=14.99u
meas tran ip31 avg itail_p from=0.8u to=0.99u
meas tran ip32 avg itail_p from=7u to=7.99u
let half = (in31 + in32) / 2
let lsb = in32 - in31
let window_up = (time gt 1u) * (time lt 8u)
let window_down = (time gt 8u)
let out_up = window_up * (abs(itail_n - in32) gt 0.5 * lsb)
let out_down = window_down * (abs(itail_n - in31b) gt 0.5 * lsb)
let settle_up = maximum(out_up * time) - 1u
let settle_down = maximum(out_down * time) - 8u
meas tran nmin min itail_n from=1u to=1.5u
meas tran nmax max itail_n from=8u to=8.5u
let glitch_up = (in31 - nmin) / lsb
let glitch_down = (nmax - in31b) / lsb
echo "n_tail 31/32" $&in31 $&in32 "p_tail 31/32" $&ip31 $&ip32 "lsb_n_tail" $&lsb
echo "settle_half_lsb_up" $&settle_up "down" $&settle_down "undershoot_lsb" $&glitch_up "overshoot_lsb" $&glitch_down
.endc
.end
