* Ramp loop for the model parameters
* The model bench puts the corner's models and sign-off's cells above this and its
* control block below. The supply is set by altering VDD, so every stimulus follows v(VDD).

* Supply and bias
VDD VDD 0 {vdd}
IBIAS GATE 0 25n
RBIAS GATE 0 1G
CBIAS GATE 0 0.5p

* Mirror of 127 nA in place of the trim DAC at code 32
* Fingers of the DAC unit's size with the array's junction areas; the array's 50 pF of
* gate load is lumped. The idle groups' 63 drains and the array's straps add about 50 fF
* on DAC_OUT, which slows X at the trip. VSENSE reads the mirror current. The model bench
* sets 95 and 158 fingers for codes 0 and 63.
.param fingers=127
XDIODE GATE GATE VDD VDD sg13_lv_pmos w=15u l=40u ng=25
XDAC DAC_DRAIN GATE VDD VDD sg13_lv_pmos w={0.6u*fingers} l=40u ng={fingers} ad={0.204p*fingers} as={0.204p*fingers}
+ pd={1.88u*fingers} ps={1.88u*fingers}
VSENSE DAC_DRAIN DAC_OUT 0
CGATE GATE VDD 50p

* Enable, hold and clamp released in turn, as the power control does
VSTEPS STEPS 0 pwl(0 0 0.1u 0 0.101u 1 0.25u 1 0.251u 2 0.3u 2 0.301u 3)
BENABLE ENABLE 0 V = v(VDD) * min(max(v(STEPS), 0), 1)
BHOLD HOLD 0 V = v(VDD) * (1 - min(max(v(STEPS) - 1, 0), 1))
BCLAMP CLAMP 0 V = v(VDD) * (1 - min(max(v(STEPS) - 2, 0), 1))

* Blocks under test and their loads
XREFERENCE VDD 0 GATE ENABLE VREF divider_reference
XCOMPARATOR VDD 0 GATE ENABLE VREF RAMP DAC_OUT CMP comparator
XRAMP RAMP DISCHARGE CLAMP 0 ramp
XPULSE VDD 0 CMP HOLD DISCHARGE OSC_L pulse_generator
XLOAD1 LOAD1 OSC_L VDD 0 sg13g2_buf_1
XLOAD2 LOAD2 OSC_L VDD 0 sg13g2_buf_1

* Wire loads of the macro
XWDAC DAC_OUT 0 cparasitic c=50f
XWRAMP RAMP 0 cparasitic c=4f
XWVREF VREF 0 cparasitic c=3f
XWCMP CMP 0 cparasitic c=3f
XWDISCHARGE DISCHARGE 0 cparasitic c=2f
XWOSC OSC_L 0 cparasitic c=5f

.save v(ramp) v(cmp) v(discharge) v(osc_l) v(dac_out) i(vsense)
