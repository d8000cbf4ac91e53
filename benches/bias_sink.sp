* IBIAS sink for the benches

* A cascoded NMOS mirror from an ideal 25 nA reference stands for the bias generator.
* Long narrow devices keep VGS near 0.2 V or more at 25 nA, so the mirror stays saturated:
* 10/10 um devices sat at 28 mV of VGS at ff and 70 C and sank 30 to 34 nA.
* This sink holds 24.9 to 25.05 nA from 0.3 to 1.3 V at tt, ss and ff, 0 to 70 C.
.subckt bias_sink PIN SUPPLY VSS
IREF SUPPLY BIAS_CASCODE 25n
XMRC BIAS_CASCODE BIAS_CASCODE BIAS_REF VSS sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR BIAS_REF BIAS_REF VSS VSS sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSC PIN BIAS_CASCODE SINK VSS sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS SINK BIAS_REF VSS VSS sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
CPIN PIN VSS 0.5p
.ends bias_sink
