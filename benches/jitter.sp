klatick period jitter from .noise at code 32
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/trim_array.sp
.include ../circuits/trim_switches.sp
.include ../circuits/divider_reference.sp
.include ../circuits/comparator.sp
.include ../circuits/ramp.sp
.include ../circuits/pulse_generator.sp
.include ../circuits/power_control.sp

.param vdd=1.2

* Supplies and bias sink with its source impedance
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
IBIAS IBIAS 0 25n
RBIAS IBIAS 0 1G
CBIAS IBIAS 0 0.5p

* Enable and trim code 32 through kit buffers
VEN EN_IN 0 {vdd}
XBEN EN EN_IN VDDB 0 sg13g2_buf_1
VT5 TRIM5_IN 0 {vdd}
VTL TRIML_IN 0 0
XBT5 TRIM5 TRIM5_IN VDDB 0 sg13g2_buf_1
XBT4 TRIM4 TRIML_IN VDDB 0 sg13g2_buf_1
XBT3 TRIM3 TRIML_IN VDDB 0 sg13g2_buf_1
XBT2 TRIM2 TRIML_IN VDDB 0 sg13g2_buf_1
XBT1 TRIM1 TRIML_IN VDDB 0 sg13g2_buf_1
XBT0 TRIM0 TRIML_IN VDDB 0 sg13g2_buf_1

* Macro core, wired as klatick_core with RAMP brought out
* The counter is left out and its two outputs are tied low, as in the drift bench,
* because nothing it drives is on the noise path.
XSWITCHES VDD 0 ENABLE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DIODE SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 IBIAS trim_switches
XARRAY VDD IBIAS DIODE DAC_OUT SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 trim_array
XREFERENCE VDD 0 IBIAS ENABLE VREF divider_reference
XCOMPARATOR VDD 0 IBIAS ENABLE VREF RAMP DAC_OUT CMP comparator
XRAMP RAMP DISCHARGE CLAMP 0 ramp
XPULSE VDDL 0 CMP HOLD DISCHARGE OSC_L pulse_generator
XPOWER VDD 0 EN OSC_L READY_L CLKOUT_L ENABLE CLAMP VDDL HOLD RESET_B OSC CLK_READY CLKOUT power_control
XTIE1 READY_L VDDL 0 sg13g2_tielo
XTIE2 CLKOUT_L VDDL 0 sg13g2_tielo

* Estimated wire loads, as in klatick_core
XWIBIAS IBIAS 0 cparasitic c=20f
XWDAC DAC_OUT 0 cparasitic c=10f
XWSOURCE SRC_BASE 0 cparasitic c=5f
XWRAMP RAMP 0 cparasitic c=4f
XWVREF VREF 0 cparasitic c=3f
XWCMP CMP 0 cparasitic c=3f
XWDISCHARGE DISCHARGE 0 cparasitic c=2f
XWOSC OSC_L 0 cparasitic c=5f
XWENABLE ENABLE 0 cparasitic c=5f
XWVDDL VDDL 0 cparasitic c=5f

* Output loads, a kit buffer input and 20 fF each
XLOSC LOSC OSC VDDB 0 sg13g2_buf_1
XLCLK LCLK CLKOUT VDDB 0 sg13g2_buf_1
XLRDY LRDY CLK_READY VDDB 0 sg13g2_buf_1
COSC OSC 0 20f
CCLK CLKOUT 0 20f
CRDY CLK_READY 0 20f

* RAMP held by the bench
* VLEVEL sets the DC level and is the noise input. VSWEEP is zero at DC and adds the
* slow ramp that finds the trip. HSENSE gives the current into RAMP as a noiseless
* voltage, 1 V per uA, because .noise takes only a voltage as its output.
VLEVEL LEVEL 0 dc 0.25 ac 1
VSWEEP RAMP_SET LEVEL dc 0 pwl(0 0 0.5u 0 10.5u 0.25)
VSENSE RAMP_SET RAMP 0
HSENSE SENSE 0 VSENSE 1e6
RSENSE SENSE 0 1G

* Use the sparse solver, since KLU refuses .noise. Raise the sign-off shunt to 1e16 Ohm:
* with 1e12 on every node the operating point fails at tt and falls back to a transient one.
.option sparse rshunt=1e16
.control
set wr_singlescale
set wr_vecnames
set numdgt=8

* Find the trip with a slow ramp
* A DC sweep stops with an error where the regeneration folds the comparator's
* transfer, so the trip is taken from a transient at 25 mV/us, 17 times slower
* than the ramp at code 32, which leaves it quasi-static. Steps of 20 ns stalled at the trip
* at ff_hot.
tran 1n 10.5u 0.5u 10n
meas tran trip_level find v(ramp) when v(cmp)=0.6 rise=1
let half_level = trip_level / 2
let noise_level = trip_level - 10m
set half = "$&half_level"
set below = "$&noise_level"
set trip = "$&trip_level"
print trip_level

* Measure the capacitance on RAMP at 1 MHz, halfway up the ramp
alter vlevel dc = $half
op
ac lin 1 1meg 1meg
let ramp_capacitance = abs(imag(i(vsense))) / (2 * pi * 1meg)
print ramp_capacitance
echo ramp_capacitance $&ramp_capacitance > jitter_point.txt
echo trip_level $trip >> jitter_point.txt

* Solve the noise operating point 10 mV below the trip
* At code 32 the ramp covers 10 mV in about 25 ns, about the comparator's decision time.
alter vlevel dc = $below
op
let ramp_level = v(ramp)
let cmp_level = v(cmp)
let stage1_level = v(xcomparator.stage1)
let x_level = v(xcomparator.x)
let gate_level = v(ibias)
let dac_out_level = v(dac_out)
let ramp_current = -i(vsense)
print ramp_level cmp_level stage1_level x_level gate_level dac_out_level ramp_current
echo noise_level $below >> jitter_point.txt
echo ramp_level $&ramp_level >> jitter_point.txt
echo cmp_level $&cmp_level >> jitter_point.txt
echo stage1_level $&stage1_level >> jitter_point.txt
echo ramp_current $&ramp_current >> jitter_point.txt

* Noise at the comparator's decision node X, referred to RAMP
noise v(xcomparator.x) vlevel dec 20 1 10g
setplot previous
let gain = onoise_spectrum / inoise_spectrum
wrdata jitter_comparator.txt onoise_spectrum gain

* Noise of the current into RAMP
noise v(sense) vlevel dec 20 1 10g
setplot previous
wrdata jitter_ramp.txt onoise_spectrum
.endc
.end
