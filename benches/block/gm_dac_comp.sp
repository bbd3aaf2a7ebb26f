gm_dac output compliance, unit current against a forced NBIAS at code 63
.lib @KITLIB@ @CORNER@
.temp @TEMP@
.include @ROOT@/cells/gm_dac.spice
.options num_threads=1 reltol=1e-5

* supply and reference
Vdd vdd 0 @VDD@
Iref vdd ibias 10u
Rref ibias 0 10meg
Cref ibias 0 1p

* all bits high through 10 kOhm
Vcode pc 0 @VDD@
Rd0 pc d0 10k
Rd1 pc d1 10k
Rd2 pc d2 10k
Rd3 pc d3 10k
Rd4 pc d4 10k
Rd5 pc d5 10k

Rvbp vbp 0 1meg
Rvbpc vbpc 0 1meg
Rvbnc vbnc 0 1meg

* NBIAS forcing, open for the operating point
Vforce force 0 0.5
Rforce force nbias 1e12

X1 vdd 0 ibias d0 d1 d2 d3 d4 d5 nbias pbias vbp vbpc vbnc gm_dac

.save v(nbias) v(x1.fix_mid) v(x1.fix_out) v(x1.b5_out)
.save @m.x1.xwf_0.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xwb5_0.msky130_fd_pr__pfet_01v8_lvt[id]

.control
let vdd = @VDD@
op
let vnat = v(nbias)
let iunit_nat = abs(@m.x1.xwf_0.msky130_fd_pr__pfet_01v8_lvt[id])
echo "natural v_nbias" $&vnat "unit_current" $&iunit_nat
set vnat = $&vnat
set iunit_nat = $&iunit_nat

alter rforce = 1m
dc vforce 0.2 $&vdd 0.005
let iunit = abs(@m.x1.xwf_0.msky130_fd_pr__pfet_01v8_lvt[id])
let ibit5 = abs(@m.x1.xwb5_0.msky130_fd_pr__pfet_01v8_lvt[id])
meas dc ilow find iunit at=0.3
let limit = 0.99 * ilow
meas dc vcomp when iunit=limit fall=1
meas dc vcomp5 when ibit5=limit fall=1
let margin = vcomp - $vnat
let drop_at_nat = 100 * (1 - $iunit_nat / ilow)
echo "compliance v_nbias_max_1pct" $&vcomp "bit5" $&vcomp5 "margin_over_natural" $&margin "drop_at_natural_pct" $&drop_at_nat
.endc
.end
