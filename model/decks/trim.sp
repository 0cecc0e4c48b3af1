trim array charge per bit into a held summing node, for the column model
.include @HEADER@
.include @STDCELLS@
.include @NETLIST@
* Every node has the 1 TOhm shunt of the whole-column benches, which the model is held to.
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref_src 0 0.4
rref vref_src vref 100

* HELD SUMMING NODE
* x is held at vref through 1 kOhm, and the meter carries the charge that each plate
* step draws onto x. The shunts on the MIM nodes at x draw a steady current, so each step's
* charge is taken less that of a quiet window of the same length just before it.
vhold hold 0 0.4
rhold hold meter 1k
vmeter meter x 0
cw_x x vss 12f    ; route between the drawn cds_amp and trim array

* CONTROLS
* From mid-scale, bits 0 to 6 are set for 50 ns each, 100 ns apart. Bit 7 is cleared at
* 750 ns and set again at 850 ns, so every slot measures a bit being set, and each quiet
* window starts at least 19 ns after the edge before it.
vp0_in p0_in 0 pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0)
xbp0 p0 p0_in vdd vss sg13g2_buf_1
vp1_in p1_in 0 pwl(0 0 150n 0 150.1n {vdd} 200n {vdd} 200.1n 0)
xbp1 p1 p1_in vdd vss sg13g2_buf_1
vp2_in p2_in 0 pwl(0 0 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0)
xbp2 p2 p2_in vdd vss sg13g2_buf_1
vp3_in p3_in 0 pwl(0 0 350n 0 350.1n {vdd} 400n {vdd} 400.1n 0)
xbp3 p3 p3_in vdd vss sg13g2_buf_1
vp4_in p4_in 0 pwl(0 0 450n 0 450.1n {vdd} 500n {vdd} 500.1n 0)
xbp4 p4 p4_in vdd vss sg13g2_buf_1
vp5_in p5_in 0 pwl(0 0 550n 0 550.1n {vdd} 600n {vdd} 600.1n 0)
xbp5 p5 p5_in vdd vss sg13g2_buf_1
vp6_in p6_in 0 pwl(0 0 650n 0 650.1n {vdd} 700n {vdd} 700.1n 0)
xbp6 p6 p6_in vdd vss sg13g2_buf_1
vp7_in p7_in 0 pwl(0 {vdd} 750n {vdd} 750.1n 0 850n 0 850.1n {vdd})
xbp7 p7 p7_in vdd vss sg13g2_buf_1

xtrim x vref p0 p1 p2 p3 p4 p5 p6 p7 vdd vss trim_array

.control
set noaskquit
set numdgt=10
save i(vmeter)
tran 0.1n 900n
meas tran step0 integ i(vmeter) from=49n to=79n
meas tran quiet0 integ i(vmeter) from=19n to=49n
let charge0 = step0 - quiet0
meas tran step1 integ i(vmeter) from=149n to=179n
meas tran quiet1 integ i(vmeter) from=119n to=149n
let charge1 = step1 - quiet1
meas tran step2 integ i(vmeter) from=249n to=279n
meas tran quiet2 integ i(vmeter) from=219n to=249n
let charge2 = step2 - quiet2
meas tran step3 integ i(vmeter) from=349n to=379n
meas tran quiet3 integ i(vmeter) from=319n to=349n
let charge3 = step3 - quiet3
meas tran step4 integ i(vmeter) from=449n to=479n
meas tran quiet4 integ i(vmeter) from=419n to=449n
let charge4 = step4 - quiet4
meas tran step5 integ i(vmeter) from=549n to=579n
meas tran quiet5 integ i(vmeter) from=519n to=549n
let charge5 = step5 - quiet5
meas tran step6 integ i(vmeter) from=649n to=679n
meas tran quiet6 integ i(vmeter) from=619n to=649n
let charge6 = step6 - quiet6
meas tran step7 integ i(vmeter) from=849n to=879n
meas tran quiet7 integ i(vmeter) from=819n to=849n
let charge7 = step7 - quiet7
echo "trim_charge0 = $&charge0"
echo "trim_charge1 = $&charge1"
echo "trim_charge2 = $&charge2"
echo "trim_charge3 = $&charge3"
echo "trim_charge4 = $&charge4"
echo "trim_charge5 = $&charge5"
echo "trim_charge6 = $&charge6"
echo "trim_charge7 = $&charge7"
shell sh @ROOT@/benches/lib/cpu_time.sh
.endc
.end
