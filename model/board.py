"""The board around the converter and its operating range."""

VOUT = 1.0
INDUCTANCE = 10e-6
INDUCTOR_R = 1.05
CAPACITANCE = 10e-6
ESR = 5e-3
FSW = 1e6
# sw, pvin and pgnd each
WIRING_R = 0.03
# the bench's clock, whose high time holds the ramp at its valley
CLOCK_HIGH = 40e-9
SUPPLIES = (3.0, 3.6, 4.2)
