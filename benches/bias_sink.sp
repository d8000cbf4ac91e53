* IBIAS sink for the benches

* A cascoded NMOS mirror from an ideal 25 nA reference stands for the bias generator.
* A plain 10/10 um mirror sinks 31 to 38 nA over 0.4 to 1.0 V at tt, because these long
* devices run at VGS near 80 mV and their drain conductance is high; the cascode holds
* 25.0 to 25.6 nA from 0.2 to 1.3 V at tt, ss and ff.
.subckt bias_sink PIN SUPPLY VSS
IREF SUPPLY BIAS_CASCODE 25n
XMRC BIAS_CASCODE BIAS_CASCODE BIAS_REF VSS sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMR BIAS_REF BIAS_REF VSS VSS sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMSC PIN BIAS_CASCODE SINK VSS sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMS SINK BIAS_REF VSS VSS sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
CPIN PIN VSS 0.5p
.ends bias_sink
