* drawn cds_amp: half step that cal puts on x in compare mode, in trim steps
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/bias.sp
.include spice/trim_array.sp
.option method=gear reltol=1e-4

* SUPPLY, BIAS AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref 0 0.4
xbias nbias pbias vdd 0 bias

* CONTROLS
* Compare mode as the controller sets it: az low, xfer high, the idle units off out. cal rises
* at 200 ns, and trim bit 0 of the reference array falls at the same moment.
vaz az 0 0
vxfer xfer 0 {vdd}
vcfu cfu 0 0
veq eq 0 0
vcal cal_in 0 pwl(0 0 200n 0 201n {vdd})
vtrim trim_in 0 pwl(0 {vdd} 200n {vdd} 201n 0)
xbcal cal cal_in vdd 0 sg13g2_buf_1
xbtrim p0 trim_in vdd 0 sg13g2_buf_1

* DUT
* x is the OTA's virtual ground, held at vref by vx, whose current is the charge put on x. out
* is held at vref as well, so that unit 0 leaves the loop without moving charge onto x.
vx vref x 0
vout vref out 0
xamp vref vref vref x vref out vref az xfer cal eq cfu cfu cfu nbias vdd 0 cds_amp

* ONE TRIM STEP
* Bit 0 of the schematic trim array, its x held at vref in the same way: p0 falling moves its
* plate from vss to vref.
vunit vref unit 0
xtrim unit vref p0 vdd vdd vdd vdd vdd vdd vdd vdd 0 trim_array

* CHARGE COUNTERS
* Each source's current charges 1 pF, so a millivolt is a femtocoulomb. The resistor carries the
* leakage that flows before the edge, and its time constant of 100 us keeps the charge of the
* window. Integrating the current itself read up to 30% apart with the time step.
fx 0 qx vx 1
cqx qx 0 1p
rqx qx 0 100meg
funit 0 qunit vunit 1
cqunit qunit 0 1p
rqunit qunit 0 100meg

.save v(qx) v(qunit)

.control
tran 0.2n 500n 0 1n

* CHARGE

let x_before = -1
let x_after = -1
let unit_before = -1
let unit_after = -1
meas tran x_before find v(qx) at=195n
meas tran x_after find v(qx) at=495n
meas tran unit_before find v(qunit) at=195n
meas tran unit_after find v(qunit) at=495n
let charge_x = (x_after - x_before)*1p
let charge_unit = (unit_after - unit_before)*1p
if abs(charge_unit) < 0.1f
  echo "half_step: trim bit 0 moved no charge"
  quit
end
let half_step_steps = charge_x/charge_unit
let charge_x_fc = charge_x*1e15
let charge_unit_fc = charge_unit*1e15
echo "charge_x_fc = $&charge_x_fc"
echo "charge_unit_fc = $&charge_unit_fc"
echo "half_step_steps = $&half_step_steps"
.endc
.end
