* dawlatch_sampler: switched-capacitor sampling network of one slice
* track (PH1): CIP, CIN, CRP, CRN top plates follow VINP, VINN, TP, TN; XP, XN held at VREFP (PH1E)
* sample: S1EB rises, bottom plates open first; then the top switches open
* join (PH2): four top plates to node j, XP - XN = CI/(CI+CR+Cp) (VINP - VINN - (TP - TN))
* XP = bottom of CIN and CRP, XN = bottom of CIP and CRN
* S1E is not used here (single PMOS reset switch); the port stays for the interface
* every switch that passes 0.35 to 0.85 V is an NMOS with a bootstrapped gate (notes: switch sweep)
* junctions: (ng+1)/2 strips of 0.34u per terminal, as=ad=0.17u*w*(ng+1)/ng, ps=pd=(ng+1)*(w/ng+0.34u)
.subckt dawlatch_sampler VDD VSS VINP VINN TP TN VREFP S1E S1EB S1 S1B S2 S2B XP XN

* CI = CR = 100 fF: kT/C 0.30 mV rms per side at 27 C, g about 0.46; 125 fF costs 25% more switch drive
xcip XN tip cap_cmim w=8.165u l=8.165u
xcin XP tin cap_cmim w=8.165u l=8.165u
xcrp XP trp cap_cmim w=8.165u l=8.165u
xcrn XN trn cap_cmim w=8.165u l=8.165u

* bottom-plate reset to VREFP, on while S1EB low; carries two caps, 12u for the ss_cold memory step
xmrp XP S1EB VREFP VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmrn XN S1EB VREFP VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* join node preset to VREFP: holds j between joins and returns part of the top-switch injection
xmjp j S1EB VREFP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input switch VINP -> tip, gate bootstrapped to VINP + 0.85 VDD while S1 high
xmis_p VINP gip tip VSS sg13_lv_nmos w=3.5u l=0.2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ about 0.5 kohm at ss_cold, 0.35 to 0.85 V
xcb_ip btip bbip cap_cmim w=9.309u l=9.309u $ 130 fF, boost ratio 0.85 over the gate load
xmbt_ip btip gip VDD btip sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ recharge to VDD, off phase
xmbb_ip bbip S1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbi_ip VINP gip bbip VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xmbp_ip VINP S1B bbip VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start-up above 0.6 V
xmg_ip gip gpip btip btip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgu_ip gpip S1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgn_ip gpip S1 bbip VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmgm_ip gpip gip bbip VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds gp at VINP
xmpc_ip gip VDD mip VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode: Vds within VDD
xmpd_ip mip S1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwbt_ip btip VSS cparasitic c=1f
xwbb_ip bbip VSS cparasitic c=1f

* input switch VINN -> tin, same
xmis_n VINN gin tin VSS sg13_lv_nmos w=3.5u l=0.2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xcb_in btin bbin cap_cmim w=9.309u l=9.309u
xmbt_in btin gin VDD btin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbb_in bbin S1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbi_in VINN gin bbin VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xmbp_in VINN S1B bbin VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg_in gin gpin btin btin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgu_in gpin S1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgn_in gpin S1 bbin VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmgm_in gpin gin bbin VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpc_in gin VDD min VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd_in min S1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwbt_in btin VSS cparasitic c=1f
xwbb_in bbin VSS cparasitic c=1f

* tap switch TP -> trp: matched to the input switch; T4 = 0.6 V is the worst node at ss_cold
xmrs_p TP grp trp VSS sg13_lv_nmos w=3.5u l=0.2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xcb_rp btrp bbrp cap_cmim w=9.309u l=9.309u
xmbt_rp btrp grp VDD btrp sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbb_rp bbrp S1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbi_rp TP grp bbrp VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xmbp_rp TP S1B bbrp VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg_rp grp gprp btrp btrp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgu_rp gprp S1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgn_rp gprp S1 bbrp VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmgm_rp gprp grp bbrp VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpc_rp grp VDD mrp VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd_rp mrp S1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwbt_rp btrp VSS cparasitic c=1f
xwbb_rp bbrp VSS cparasitic c=1f

* tap switch TN -> trn, same
xmrs_n TN grn trn VSS sg13_lv_nmos w=3.5u l=0.2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xcb_rn btrn bbrn cap_cmim w=9.309u l=9.309u
xmbt_rn btrn grn VDD btrn sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbb_rn bbrn S1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbi_rn TN grn bbrn VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xmbp_rn TN S1B bbrn VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg_rn grn gprn btrn btrn sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgu_rn gprn S1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgn_rn gprn S1 bbrn VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmgm_rn gprn grn bbrn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpc_rn grn VDD mrn VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd_rn mrn S1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwbt_rn btrn VSS cparasitic c=1f
xwbb_rn bbrn VSS cparasitic c=1f

* join: four matched 1u/0.2u switches on one gate gj = VREFP + 0.65 VDD, so gj - 0.6 V stays within VDD
* one shared gate keeps the four drives equal; 1u sets the join to about 100 ps and balances
* the top-switch injection, so XP and XN stay near VREFP
xmjs_ip tip gj j VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmjs_in tin gj j VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmjs_rp trp gj j VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmjs_rn trn gj j VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb_j btj bbj cap_cmim w=5.774u l=5.774u $ 50 fF: gj = VREFP + 0.65 VDD
xmbt_j btj gj VDD btj sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbb_j bbj S2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbi_j VREFP gj bbj VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbp_j VREFP S2B bbj VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ lifts bbj to VREFP fast
xmg_j gj gpj btj btj sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgu_j gpj S2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgn_j gpj S2 bbj VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgm_j gpj gj bbj VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpc_j gj VDD mj VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd_j mj S2B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwbt_j btj VSS cparasitic c=1f
xwbb_j bbj VSS cparasitic c=1f

* wire loads until layout
xwxp XP VSS cparasitic c=2f
xwxn XN VSS cparasitic c=2f
xwj j VSS cparasitic c=2f
.ends dawlatch_sampler
