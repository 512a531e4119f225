* comparator input context of one slice, for the comparator decks; not a deck itself.
* XP, XN: 100 fF to AP, AN, the 8 um reset pmos (off) and 2 fF of wire. AP, AN: 50 fF hold,
* 6 fF of switch junctions and wire. Bench switches: SWX high resets XP, XN to VREFP;
* AP, AN follow SP, SN while both SWA and CLKG are high and float from CLKG falling, the
* sampling instant, one NOR delay before SC rises.
.model swm sw vt=0.5 vh=0.1 ron=200 roff=1e12
.model sws sw vt=0.55 vh=0 ron=1 roff=1e12

.subckt dawlatch_cmp_fixture VB VSS VREFP XP XN AP AN SP SN SWX SWA CLKG
xcp XP AP cap_cmim w=8.165u l=8.165u
xcn XN AN cap_cmim w=8.165u l=8.165u
xhp AP VSS cap_cmim w=5.774u l=5.774u
xhn AN VSS cap_cmim w=5.774u l=5.774u
xmrp XP VB VREFP VB sg13_lv_pmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xmrn XN VB VREFP VB sg13_lv_pmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xwxp XP VSS cparasitic c=2f
xwxn XN VSS cparasitic c=2f
xwap AP VSS cparasitic c=6f
xwan AN VSS cparasitic c=6f
sxp VREFP XP SWX VSS swm
sxn VREFP XN SWX VSS swm
sap SP sp1 SWA VSS swm
san SN sn1 SWA VSS swm
ssp sp1 AP CLKG VSS sws
ssn sn1 AN CLKG VSS sws
.ends dawlatch_cmp_fixture

* SC from the slice's phase-buffer NOR (TRK input held low), SCB its inverter, with the
* slice's wire loads. CLKG falling turns SC on.
.subckt dawlatch_cmp_clock VD VSS CLKG SC SCB
xcpt xc VSS VD VD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.765p ad=0.765p ps=5.52u pd=5.52u
xcpg SC CLKG xc VD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.765p ad=0.765p ps=5.52u pd=5.52u
xcnt SC VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcng SC CLKG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp SCB SC VD VD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn SCB SC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwsc SC VSS cparasitic c=5f
xwscb SCB VSS cparasitic c=5f
.ends dawlatch_cmp_clock
