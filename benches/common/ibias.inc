* IBIAS: a PTAT reference current copied by a kit NMOS mirror that sinks it from the pin
* The reference runs from its own supply so that it is not counted in VDDA.
VREFSUP REFSUP 0 1.2
BREF REFSUP NBREF I={10n*(temper+273.15)/300.15}
XMBRC NBREF NBREF NBR 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBR1 NBR NBR NBR1 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBR2 NBR1 NBR NBR2 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBR3 NBR2 NBR NBR3 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBR4 NBR3 NBR NBR4 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBR5 NBR4 NBR NBR5 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBR6 NBR5 NBR NBR6 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBR7 NBR6 NBR 0 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBCC IBIAS NBREF NBC 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBC1 NBC NBR NBC1 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBC2 NBC1 NBR NBC2 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBC3 NBC2 NBR NBC3 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBC4 NBC3 NBR NBC4 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBC5 NBC4 NBR NBC5 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBC6 NBC5 NBR NBC6 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
XMBC7 NBC6 NBR 0 0 sg13_lv_nmos w=1.4u l=40u as=0.48p ad=0.48p ps=3.48u pd=3.48u
