* klatick oscillator macro

.include trim_array.sp
.include trim_switches.sp
.include divider_reference.sp
.include comparator.sp
.include ramp.sp
.include pulse_generator.sp
.include power_control.sp
.include ready_logic.sp

.subckt klatick_core VDD VSS IBIAS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC CLKOUT CLK_READY VDDL RESET_B OSC_L READY_L CLKOUT_L

* trim DAC, gate line on IBIAS
XSWITCHES VDD VSS ENABLE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DIODE SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 IBIAS trim_switches
XARRAY VDD IBIAS DIODE DAC_OUT SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 trim_array

* trip point and ramp
XREFERENCE VDD VSS IBIAS ENABLE VREF divider_reference
XCOMPARATOR VDD VSS IBIAS ENABLE VREF RAMP DAC_OUT CMP comparator
XRAMP RAMP DISCHARGE CLAMP VSS ramp

* pulse and power control
XPULSE VDDL VSS CMP HOLD DISCHARGE OSC_L pulse_generator
XPOWER VDD VSS EN OSC_L READY_L CLKOUT_L ENABLE CLAMP VDDL HOLD RESET_B OSC CLK_READY CLKOUT power_control

* estimated wire loads
* Only the nets between blocks are estimated here; the routes run a few tens of um,
* about 0.1 fF/um on Metal2 and Metal3.
* The trim array's own wiring (IBIAS, DAC_OUT and the source rails) comes from its extracted layout.
XWRAMP RAMP VSS cparasitic c=4f              $ capacitor to comparator, kept short
XWVREF VREF VSS cparasitic c=3f
XWCMP CMP VSS cparasitic c=3f
XWDISCHARGE DISCHARGE VSS cparasitic c=2f
XWOSC OSC_L VSS cparasitic c=5f
XWENABLE ENABLE VSS cparasitic c=5f          $ runs to the DAC switches and both cuts
XWVDDL VDDL VSS cparasitic c=5f
.ends klatick_core

.subckt klatick VDD VSS IBIAS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC CLKOUT CLK_READY
XCORE VDD VSS IBIAS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC CLKOUT CLK_READY VDDL RESET_B OSC_L READY_L CLKOUT_L klatick_core
XREADY VDDL VSS OSC_L RESET_B READY_L CLKOUT_L ready_logic
.ends klatick
