# Negative setup slack on the CF unit outputs

Once the CF units left out on the falling edge, the flow read -11.1 ns of setup slack (`make logic` in a clean clone of 4924a9b). The logic bench passed on the routed gates.

## Cause

cfu is the OR of az, from a rising-edge flop, and a falling-edge flop. The constraints still listed cfu with the rising-edge outputs, which must settle within 40 ns of a rising edge. A change launched by the falling edge was then captured at the next rising edge, 50 ns after its launch, with 60 ns of output delay, which no path can meet.

## Fix

cfu has its own output delay of 10 ns against the falling edge. A change launched by the rising edge (az closing) must settle within 40 ns, as every other output must, and one launched by the falling edge within 90 ns. The flow reads 0 violations, 38.852 ns of setup slack and 0.108 ns of hold slack (`make logic` on fb67f03).
