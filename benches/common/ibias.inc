* IBIAS: a PTAT reference current copied by a kit NMOS mirror that sinks it from the pin
* The reference runs from its own supply so that it is not counted in VDDA.
* ibias_scale moves the whole PTAT line, for the cutoff against IBIAS.
.param ibias_scale=1
VREFSUP REFSUP 0 1.2
BREF REFSUP NBREF I={ibias_scale*10n*(temper+273.15)/300.15}

* cascoded mirror of single devices
* Every device has W/L 1/50 and sits at Vgs near 0.13 V at ff and 70 C, just over 4 UT,
* because gate current climbs steeply with Vgs. Stacks of W/L 1/200 lost 5.5% of IBIAS
* to their gates there, these lose 0.9% (bias bench).
XMBRC NBREF NBREF NBR 0 sg13_lv_nmos w=1.4u l=70u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ cascodes at half the area, since their match does not count; at 50 um2 the tt operating point failed
XMBR NBR NBR 0 0 sg13_lv_nmos w=2u l=100u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 200 um2 sets gate current against mismatch
XMBCC IBIAS NBREF NBC 0 sg13_lv_nmos w=1.4u l=70u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBC NBC NBR 0 0 sg13_lv_nmos w=2u l=100u as=0.68p ad=0.68p ps=4.68u pd=4.68u
