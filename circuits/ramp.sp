* Ramp capacitor and discharge switch

.subckt ramp RAMP DISCHARGE CLAMP VSS

* ramp capacitor, 0.30 pF
XCRAMP RAMP VSS cap_cmim w=14.14u l=14.14u                                                                     $ 1.5 fF/um2, top plate on RAMP

* discharge switch
XMDIS RAMP DISCHARGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ about 5 kOhm, 2 ns into 0.33 pF; leaks under 0.5% of the DAC current at ff_hot

* clamp while disabled
XMCLAMP RAMP CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u          $ minimum, only holds RAMP at 0 V
.ends ramp
