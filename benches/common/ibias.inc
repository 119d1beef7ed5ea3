* IBIAS: a PTAT reference current copied by a kit NMOS mirror that sinks it from the pin
* The reference runs from its own supply so that it is not counted in VDDA.
VREFSUP REFSUP 0 1.2
BREF REFSUP NBREF I={10n*(temper+273.15)/300.15}

* cascoded mirror of single devices
* Each device has W/L 1/50 and a low Vgs (0.13 V at ff and 70 C, over 4 UT), because
* gate current grows steeply with Vgs. Stacks of W/L 1/200 lost 5.5% of the
* current to their gates there, these lose under 1%.
XMBRC NBREF NBREF NBR 0 sg13_lv_nmos w=2u l=100u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode diode, same device: the operating point did not converge at tt with a smaller one
XMBR NBR NBR 0 0 sg13_lv_nmos w=2u l=100u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 200 um2: gate current against mismatch
XMBCC IBIAS NBREF NBC 0 sg13_lv_nmos w=2u l=100u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBC NBC NBR 0 0 sg13_lv_nmos w=2u l=100u as=0.68p ad=0.68p ps=4.68u pd=4.68u
