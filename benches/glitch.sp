glitch: tune-node excursion at every bandwidth step, cpf with its oscillator load

* The deck holds cpf, the kit's devices and its standard cells only, so that it runs the same
* with the schematic cpf and with the drawn one alone.

.param level=0
.param vtune_start={level == 0 ? 0.3 : (level == 1 ? vdd/2 : vdd - 0.3)}
.param e=50p

* corner values, told apart by the supply
.param corner={vdd < 1.17 ? 1 : (vdd > 1.23 ? 2 : 0)}

* PFD reset pulse, both-on time of up and dn at zero phase error: 0.39, 0.54 and 0.28 ns at typ,
* slow and fast (model bench, pump_seq run, schematic)
.param reset={corner == 1 ? 0.54n : (corner == 2 ? 0.28n : 0.39n)}

* Static offset by state, level and corner: up rises ds ahead of dn (dn leads where ds is
* negative), as in lock the reference leads or lags fb until the state's net charge is near
* zero. ds is minus the net charge of a period with equal pulses over the state's nominal
* current (100 uA times 2^s), from hand runs of this circuit with vtune held at each level
* (third period in each state, schematic cpf). With vtune free the wide states still gain tens
* of fC a period, and the measurement removes that drift.
.param d0={corner == 1 ? (level == 0 ? 28.8p : (level == 1 ? 26.2p : 25.8p)) : (corner == 2 ? (level == 0 ? 8.1p : (level == 1 ? 9.6p : 11.5p)) : (level == 0 ? 15.6p : (level == 1 ? 17.7p : 26.1p)))}
.param d1={corner == 1 ? (level == 0 ? 28.2p : (level == 1 ? 25.3p : 26.4p)) : (corner == 2 ? (level == 0 ? 8.3p : (level == 1 ? 9.4p : 11.8p)) : (level == 0 ? 15.5p : (level == 1 ? 17.3p : 27.1p)))}
.param d2={corner == 1 ? (level == 0 ? 28.6p : (level == 1 ? 30.3p : 34.8p)) : (corner == 2 ? (level == 0 ? 9.9p : (level == 1 ? 12.4p : 22.6p)) : (level == 0 ? 14.7p : (level == 1 ? 19.7p : 28.8p)))}
.param d3={corner == 1 ? (level == 0 ? 28.5p : (level == 1 ? 32.7p : 45.9p)) : (corner == 2 ? (level == 0 ? 9.5p : (level == 1 ? 15.9p : 29.8p)) : (level == 0 ? 17.2p : (level == 1 ? 22.3p : 36.2p)))}
.param d4={corner == 1 ? (level == 0 ? 11.5p : (level == 1 ? 17.6p : 34.9p)) : (corner == 2 ? (level == 0 ? 1.1p : (level == 1 ? 10.8p : 29.9p)) : (level == 0 ? 6.5p : (level == 1 ? 13.0p : 32.7p)))}
.param d5={corner == 1 ? (level == 0 ? -1.0p : (level == 1 ? 9.0p : 24.3p)) : (corner == 2 ? (level == 0 ? -4.2p : (level == 1 ? 6.3p : 26.8p)) : (level == 0 ? -2.3p : (level == 1 ? 6.9p : 28.4p)))}
.param d6={corner == 1 ? (level == 0 ? -7.0p : (level == 1 ? 5.0p : 23.1p)) : (corner == 2 ? (level == 0 ? -8.0p : (level == 1 ? 4.3p : 24.5p)) : (level == 0 ? -6.2p : (level == 1 ? 3.9p : 24.9p)))}

* oscillator tune port
* The osc bench measured 405.4, 393.0 and 430.7 fF at typ, slow and fast (sign-off run of
* revision 5df0220, schematic). Each side is chosen so that the kit's cap_cmim gives that value
* at its own corner (1.5 fF/um2 scaled by 1.0, 1.1 and 0.9, plus 40 aF/um of edge).
.param port_side={corner == 1 ? 15.38u : (corner == 2 ? 17.80u : 16.39u)}

* KLU: on the extracted cpf, with its thousands of coupling capacitors, Sparse took 976 CPU-s
* at typ and KLU 600 CPU-s for the same figure to the last digit.
.option method=trap klu

Vdd vdd 0 {vdd}

* pump reference, sunk as the bias cell sinks it
* The bias cell's 10 uA unit (2u/4u) mirrored into icp gives the pump the cell's output
* resistance. Only the mirror's reference current is a bench source.
Iref vdd ref_gate 10u
Xref_diode ref_gate ref_gate 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the bias cell's unit
Xref_sink icp ref_gate 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same unit
Cw_ref_gate ref_gate 0 20f $ wire estimate
Cw_icp icp 0 20f $ wire estimate

* vmid through the bias cell's 40 kOhm divider, 20 kOhm seen from vmid
Vmid_source mid_source 0 {vdd/2}
Rmid mid_source vmid 20k
Cw_vmid vmid 0 30f $ wire estimate

* pump enabled, hold open, each from a kit buffer
Ven en_in 0 {vdd}
Xen en_cp en_in vdd 0 sg13g2_buf_1
Vhold hold_in 0 0
Xhold hold hold_in vdd 0 sg13g2_buf_1

* bandwidth code
* bw moves 5 ns after a compare edge, on fb's falling edge, through two kit inverters. After
* five compare edges in the wide state the code falls to 0 at once, steps up to 6, steps down
* to 0 and hops to 6, holding each state for two compare edges.
Vbw1 bw1_in 0 pwl(0 {vdd} 47n {vdd} {47n+e} 0 67n 0 {67n+e} {vdd} 287n {vdd} {287n+e} 0 307n 0 {307n+e} {vdd})
Vbw2 bw2_in 0 pwl(0 {vdd} 47n {vdd} {47n+e} 0 87n 0 {87n+e} {vdd} 267n {vdd} {267n+e} 0 307n 0 {307n+e} {vdd})
Vbw3 bw3_in 0 pwl(0 {vdd} 47n {vdd} {47n+e} 0 107n 0 {107n+e} {vdd} 247n {vdd} {247n+e} 0 307n 0 {307n+e} {vdd})
Vbw4 bw4_in 0 pwl(0 {vdd} 47n {vdd} {47n+e} 0 127n 0 {127n+e} {vdd} 227n {vdd} {227n+e} 0 307n 0 {307n+e} {vdd})
Vbw5 bw5_in 0 pwl(0 {vdd} 47n {vdd} {47n+e} 0 147n 0 {147n+e} {vdd} 207n {vdd} {207n+e} 0 307n 0 {307n+e} {vdd})
Vbw6 bw6_in 0 pwl(0 {vdd} 47n {vdd} {47n+e} 0 167n 0 {167n+e} {vdd} 187n {vdd} {187n+e} 0 307n 0 {307n+e} {vdd})
Xbw_first1 bw1_n bw1_in vdd 0 sg13g2_inv_1
Xbw_out1 bw1 bw1_n vdd 0 sg13g2_inv_1
Cw_bw1 bw1 0 10f $ wire estimate
Xbw_first2 bw2_n bw2_in vdd 0 sg13g2_inv_1
Xbw_out2 bw2 bw2_n vdd 0 sg13g2_inv_1
Cw_bw2 bw2 0 10f $ wire estimate
Xbw_first3 bw3_n bw3_in vdd 0 sg13g2_inv_1
Xbw_out3 bw3 bw3_n vdd 0 sg13g2_inv_1
Cw_bw3 bw3 0 10f $ wire estimate
Xbw_first4 bw4_n bw4_in vdd 0 sg13g2_inv_1
Xbw_out4 bw4 bw4_n vdd 0 sg13g2_inv_1
Cw_bw4 bw4 0 10f $ wire estimate
Xbw_first5 bw5_n bw5_in vdd 0 sg13g2_inv_1
Xbw_out5 bw5 bw5_n vdd 0 sg13g2_inv_1
Cw_bw5 bw5 0 10f $ wire estimate
Xbw_first6 bw6_n bw6_in vdd 0 sg13g2_inv_1
Xbw_out6 bw6 bw6_n vdd 0 sg13g2_inv_1
Cw_bw6 bw6 0 10f $ wire estimate

* steering pulses
* Every 10 ns from 2 ns, through an inv_2 and the PFD's own inv_4 output stage. The later pair
* switches at the compare edge, the other ds earlier, and all four end after the reset pulse.
Vup up_in 0 pwl(0 0 {2n-max(d6,0)-e/2} 0 {2n-max(d6,0)+e/2} {vdd} {2n+reset-e/2} {vdd}
+ {2n+reset+e/2} 0 {12n-max(d6,0)-e/2} 0 {12n-max(d6,0)+e/2} {vdd} {12n+reset-e/2} {vdd}
+ {12n+reset+e/2} 0 {22n-max(d6,0)-e/2} 0 {22n-max(d6,0)+e/2} {vdd} {22n+reset-e/2} {vdd}
+ {22n+reset+e/2} 0 {32n-max(d6,0)-e/2} 0 {32n-max(d6,0)+e/2} {vdd} {32n+reset-e/2} {vdd}
+ {32n+reset+e/2} 0 {42n-max(d6,0)-e/2} 0 {42n-max(d6,0)+e/2} {vdd} {42n+reset-e/2} {vdd}
+ {42n+reset+e/2} 0 {52n-max(d0,0)-e/2} 0 {52n-max(d0,0)+e/2} {vdd} {52n+reset-e/2} {vdd}
+ {52n+reset+e/2} 0 {62n-max(d0,0)-e/2} 0 {62n-max(d0,0)+e/2} {vdd} {62n+reset-e/2} {vdd}
+ {62n+reset+e/2} 0 {72n-max(d1,0)-e/2} 0 {72n-max(d1,0)+e/2} {vdd} {72n+reset-e/2} {vdd}
+ {72n+reset+e/2} 0 {82n-max(d1,0)-e/2} 0 {82n-max(d1,0)+e/2} {vdd} {82n+reset-e/2} {vdd}
+ {82n+reset+e/2} 0 {92n-max(d2,0)-e/2} 0 {92n-max(d2,0)+e/2} {vdd} {92n+reset-e/2} {vdd}
+ {92n+reset+e/2} 0 {102n-max(d2,0)-e/2} 0 {102n-max(d2,0)+e/2} {vdd} {102n+reset-e/2} {vdd}
+ {102n+reset+e/2} 0 {112n-max(d3,0)-e/2} 0 {112n-max(d3,0)+e/2} {vdd} {112n+reset-e/2} {vdd}
+ {112n+reset+e/2} 0 {122n-max(d3,0)-e/2} 0 {122n-max(d3,0)+e/2} {vdd} {122n+reset-e/2} {vdd}
+ {122n+reset+e/2} 0 {132n-max(d4,0)-e/2} 0 {132n-max(d4,0)+e/2} {vdd} {132n+reset-e/2} {vdd}
+ {132n+reset+e/2} 0 {142n-max(d4,0)-e/2} 0 {142n-max(d4,0)+e/2} {vdd} {142n+reset-e/2} {vdd}
+ {142n+reset+e/2} 0 {152n-max(d5,0)-e/2} 0 {152n-max(d5,0)+e/2} {vdd} {152n+reset-e/2} {vdd}
+ {152n+reset+e/2} 0 {162n-max(d5,0)-e/2} 0 {162n-max(d5,0)+e/2} {vdd} {162n+reset-e/2} {vdd}
+ {162n+reset+e/2} 0 {172n-max(d6,0)-e/2} 0 {172n-max(d6,0)+e/2} {vdd} {172n+reset-e/2} {vdd}
+ {172n+reset+e/2} 0 {182n-max(d6,0)-e/2} 0 {182n-max(d6,0)+e/2} {vdd} {182n+reset-e/2} {vdd}
+ {182n+reset+e/2} 0 {192n-max(d5,0)-e/2} 0 {192n-max(d5,0)+e/2} {vdd} {192n+reset-e/2} {vdd}
+ {192n+reset+e/2} 0 {202n-max(d5,0)-e/2} 0 {202n-max(d5,0)+e/2} {vdd} {202n+reset-e/2} {vdd}
+ {202n+reset+e/2} 0 {212n-max(d4,0)-e/2} 0 {212n-max(d4,0)+e/2} {vdd} {212n+reset-e/2} {vdd}
+ {212n+reset+e/2} 0 {222n-max(d4,0)-e/2} 0 {222n-max(d4,0)+e/2} {vdd} {222n+reset-e/2} {vdd}
+ {222n+reset+e/2} 0 {232n-max(d3,0)-e/2} 0 {232n-max(d3,0)+e/2} {vdd} {232n+reset-e/2} {vdd}
+ {232n+reset+e/2} 0 {242n-max(d3,0)-e/2} 0 {242n-max(d3,0)+e/2} {vdd} {242n+reset-e/2} {vdd}
+ {242n+reset+e/2} 0 {252n-max(d2,0)-e/2} 0 {252n-max(d2,0)+e/2} {vdd} {252n+reset-e/2} {vdd}
+ {252n+reset+e/2} 0 {262n-max(d2,0)-e/2} 0 {262n-max(d2,0)+e/2} {vdd} {262n+reset-e/2} {vdd}
+ {262n+reset+e/2} 0 {272n-max(d1,0)-e/2} 0 {272n-max(d1,0)+e/2} {vdd} {272n+reset-e/2} {vdd}
+ {272n+reset+e/2} 0 {282n-max(d1,0)-e/2} 0 {282n-max(d1,0)+e/2} {vdd} {282n+reset-e/2} {vdd}
+ {282n+reset+e/2} 0 {292n-max(d0,0)-e/2} 0 {292n-max(d0,0)+e/2} {vdd} {292n+reset-e/2} {vdd}
+ {292n+reset+e/2} 0 {302n-max(d0,0)-e/2} 0 {302n-max(d0,0)+e/2} {vdd} {302n+reset-e/2} {vdd}
+ {302n+reset+e/2} 0)
Vupb upb_in 0 pwl(0 {vdd} {2n-max(d6,0)-e/2} {vdd} {2n-max(d6,0)+e/2} 0 {2n+reset-e/2} 0
+ {2n+reset+e/2} {vdd} {12n-max(d6,0)-e/2} {vdd} {12n-max(d6,0)+e/2} 0 {12n+reset-e/2} 0
+ {12n+reset+e/2} {vdd} {22n-max(d6,0)-e/2} {vdd} {22n-max(d6,0)+e/2} 0 {22n+reset-e/2} 0
+ {22n+reset+e/2} {vdd} {32n-max(d6,0)-e/2} {vdd} {32n-max(d6,0)+e/2} 0 {32n+reset-e/2} 0
+ {32n+reset+e/2} {vdd} {42n-max(d6,0)-e/2} {vdd} {42n-max(d6,0)+e/2} 0 {42n+reset-e/2} 0
+ {42n+reset+e/2} {vdd} {52n-max(d0,0)-e/2} {vdd} {52n-max(d0,0)+e/2} 0 {52n+reset-e/2} 0
+ {52n+reset+e/2} {vdd} {62n-max(d0,0)-e/2} {vdd} {62n-max(d0,0)+e/2} 0 {62n+reset-e/2} 0
+ {62n+reset+e/2} {vdd} {72n-max(d1,0)-e/2} {vdd} {72n-max(d1,0)+e/2} 0 {72n+reset-e/2} 0
+ {72n+reset+e/2} {vdd} {82n-max(d1,0)-e/2} {vdd} {82n-max(d1,0)+e/2} 0 {82n+reset-e/2} 0
+ {82n+reset+e/2} {vdd} {92n-max(d2,0)-e/2} {vdd} {92n-max(d2,0)+e/2} 0 {92n+reset-e/2} 0
+ {92n+reset+e/2} {vdd} {102n-max(d2,0)-e/2} {vdd} {102n-max(d2,0)+e/2} 0 {102n+reset-e/2} 0
+ {102n+reset+e/2} {vdd} {112n-max(d3,0)-e/2} {vdd} {112n-max(d3,0)+e/2} 0 {112n+reset-e/2} 0
+ {112n+reset+e/2} {vdd} {122n-max(d3,0)-e/2} {vdd} {122n-max(d3,0)+e/2} 0 {122n+reset-e/2} 0
+ {122n+reset+e/2} {vdd} {132n-max(d4,0)-e/2} {vdd} {132n-max(d4,0)+e/2} 0 {132n+reset-e/2} 0
+ {132n+reset+e/2} {vdd} {142n-max(d4,0)-e/2} {vdd} {142n-max(d4,0)+e/2} 0 {142n+reset-e/2} 0
+ {142n+reset+e/2} {vdd} {152n-max(d5,0)-e/2} {vdd} {152n-max(d5,0)+e/2} 0 {152n+reset-e/2} 0
+ {152n+reset+e/2} {vdd} {162n-max(d5,0)-e/2} {vdd} {162n-max(d5,0)+e/2} 0 {162n+reset-e/2} 0
+ {162n+reset+e/2} {vdd} {172n-max(d6,0)-e/2} {vdd} {172n-max(d6,0)+e/2} 0 {172n+reset-e/2} 0
+ {172n+reset+e/2} {vdd} {182n-max(d6,0)-e/2} {vdd} {182n-max(d6,0)+e/2} 0 {182n+reset-e/2} 0
+ {182n+reset+e/2} {vdd} {192n-max(d5,0)-e/2} {vdd} {192n-max(d5,0)+e/2} 0 {192n+reset-e/2} 0
+ {192n+reset+e/2} {vdd} {202n-max(d5,0)-e/2} {vdd} {202n-max(d5,0)+e/2} 0 {202n+reset-e/2} 0
+ {202n+reset+e/2} {vdd} {212n-max(d4,0)-e/2} {vdd} {212n-max(d4,0)+e/2} 0 {212n+reset-e/2} 0
+ {212n+reset+e/2} {vdd} {222n-max(d4,0)-e/2} {vdd} {222n-max(d4,0)+e/2} 0 {222n+reset-e/2} 0
+ {222n+reset+e/2} {vdd} {232n-max(d3,0)-e/2} {vdd} {232n-max(d3,0)+e/2} 0 {232n+reset-e/2} 0
+ {232n+reset+e/2} {vdd} {242n-max(d3,0)-e/2} {vdd} {242n-max(d3,0)+e/2} 0 {242n+reset-e/2} 0
+ {242n+reset+e/2} {vdd} {252n-max(d2,0)-e/2} {vdd} {252n-max(d2,0)+e/2} 0 {252n+reset-e/2} 0
+ {252n+reset+e/2} {vdd} {262n-max(d2,0)-e/2} {vdd} {262n-max(d2,0)+e/2} 0 {262n+reset-e/2} 0
+ {262n+reset+e/2} {vdd} {272n-max(d1,0)-e/2} {vdd} {272n-max(d1,0)+e/2} 0 {272n+reset-e/2} 0
+ {272n+reset+e/2} {vdd} {282n-max(d1,0)-e/2} {vdd} {282n-max(d1,0)+e/2} 0 {282n+reset-e/2} 0
+ {282n+reset+e/2} {vdd} {292n-max(d0,0)-e/2} {vdd} {292n-max(d0,0)+e/2} 0 {292n+reset-e/2} 0
+ {292n+reset+e/2} {vdd} {302n-max(d0,0)-e/2} {vdd} {302n-max(d0,0)+e/2} 0 {302n+reset-e/2} 0
+ {302n+reset+e/2} {vdd})
Vdn dn_in 0 pwl(0 0 {2n-max(-d6,0)-e/2} 0 {2n-max(-d6,0)+e/2} {vdd} {2n+reset-e/2} {vdd}
+ {2n+reset+e/2} 0 {12n-max(-d6,0)-e/2} 0 {12n-max(-d6,0)+e/2} {vdd} {12n+reset-e/2} {vdd}
+ {12n+reset+e/2} 0 {22n-max(-d6,0)-e/2} 0 {22n-max(-d6,0)+e/2} {vdd} {22n+reset-e/2} {vdd}
+ {22n+reset+e/2} 0 {32n-max(-d6,0)-e/2} 0 {32n-max(-d6,0)+e/2} {vdd} {32n+reset-e/2} {vdd}
+ {32n+reset+e/2} 0 {42n-max(-d6,0)-e/2} 0 {42n-max(-d6,0)+e/2} {vdd} {42n+reset-e/2} {vdd}
+ {42n+reset+e/2} 0 {52n-max(-d0,0)-e/2} 0 {52n-max(-d0,0)+e/2} {vdd} {52n+reset-e/2} {vdd}
+ {52n+reset+e/2} 0 {62n-max(-d0,0)-e/2} 0 {62n-max(-d0,0)+e/2} {vdd} {62n+reset-e/2} {vdd}
+ {62n+reset+e/2} 0 {72n-max(-d1,0)-e/2} 0 {72n-max(-d1,0)+e/2} {vdd} {72n+reset-e/2} {vdd}
+ {72n+reset+e/2} 0 {82n-max(-d1,0)-e/2} 0 {82n-max(-d1,0)+e/2} {vdd} {82n+reset-e/2} {vdd}
+ {82n+reset+e/2} 0 {92n-max(-d2,0)-e/2} 0 {92n-max(-d2,0)+e/2} {vdd} {92n+reset-e/2} {vdd}
+ {92n+reset+e/2} 0 {102n-max(-d2,0)-e/2} 0 {102n-max(-d2,0)+e/2} {vdd} {102n+reset-e/2} {vdd}
+ {102n+reset+e/2} 0 {112n-max(-d3,0)-e/2} 0 {112n-max(-d3,0)+e/2} {vdd} {112n+reset-e/2} {vdd}
+ {112n+reset+e/2} 0 {122n-max(-d3,0)-e/2} 0 {122n-max(-d3,0)+e/2} {vdd} {122n+reset-e/2} {vdd}
+ {122n+reset+e/2} 0 {132n-max(-d4,0)-e/2} 0 {132n-max(-d4,0)+e/2} {vdd} {132n+reset-e/2} {vdd}
+ {132n+reset+e/2} 0 {142n-max(-d4,0)-e/2} 0 {142n-max(-d4,0)+e/2} {vdd} {142n+reset-e/2} {vdd}
+ {142n+reset+e/2} 0 {152n-max(-d5,0)-e/2} 0 {152n-max(-d5,0)+e/2} {vdd} {152n+reset-e/2} {vdd}
+ {152n+reset+e/2} 0 {162n-max(-d5,0)-e/2} 0 {162n-max(-d5,0)+e/2} {vdd} {162n+reset-e/2} {vdd}
+ {162n+reset+e/2} 0 {172n-max(-d6,0)-e/2} 0 {172n-max(-d6,0)+e/2} {vdd} {172n+reset-e/2} {vdd}
+ {172n+reset+e/2} 0 {182n-max(-d6,0)-e/2} 0 {182n-max(-d6,0)+e/2} {vdd} {182n+reset-e/2} {vdd}
+ {182n+reset+e/2} 0 {192n-max(-d5,0)-e/2} 0 {192n-max(-d5,0)+e/2} {vdd} {192n+reset-e/2} {vdd}
+ {192n+reset+e/2} 0 {202n-max(-d5,0)-e/2} 0 {202n-max(-d5,0)+e/2} {vdd} {202n+reset-e/2} {vdd}
+ {202n+reset+e/2} 0 {212n-max(-d4,0)-e/2} 0 {212n-max(-d4,0)+e/2} {vdd} {212n+reset-e/2} {vdd}
+ {212n+reset+e/2} 0 {222n-max(-d4,0)-e/2} 0 {222n-max(-d4,0)+e/2} {vdd} {222n+reset-e/2} {vdd}
+ {222n+reset+e/2} 0 {232n-max(-d3,0)-e/2} 0 {232n-max(-d3,0)+e/2} {vdd} {232n+reset-e/2} {vdd}
+ {232n+reset+e/2} 0 {242n-max(-d3,0)-e/2} 0 {242n-max(-d3,0)+e/2} {vdd} {242n+reset-e/2} {vdd}
+ {242n+reset+e/2} 0 {252n-max(-d2,0)-e/2} 0 {252n-max(-d2,0)+e/2} {vdd} {252n+reset-e/2} {vdd}
+ {252n+reset+e/2} 0 {262n-max(-d2,0)-e/2} 0 {262n-max(-d2,0)+e/2} {vdd} {262n+reset-e/2} {vdd}
+ {262n+reset+e/2} 0 {272n-max(-d1,0)-e/2} 0 {272n-max(-d1,0)+e/2} {vdd} {272n+reset-e/2} {vdd}
+ {272n+reset+e/2} 0 {282n-max(-d1,0)-e/2} 0 {282n-max(-d1,0)+e/2} {vdd} {282n+reset-e/2} {vdd}
+ {282n+reset+e/2} 0 {292n-max(-d0,0)-e/2} 0 {292n-max(-d0,0)+e/2} {vdd} {292n+reset-e/2} {vdd}
+ {292n+reset+e/2} 0 {302n-max(-d0,0)-e/2} 0 {302n-max(-d0,0)+e/2} {vdd} {302n+reset-e/2} {vdd}
+ {302n+reset+e/2} 0)
Vdnb dnb_in 0 pwl(0 {vdd} {2n-max(-d6,0)-e/2} {vdd} {2n-max(-d6,0)+e/2} 0 {2n+reset-e/2} 0
+ {2n+reset+e/2} {vdd} {12n-max(-d6,0)-e/2} {vdd} {12n-max(-d6,0)+e/2} 0 {12n+reset-e/2} 0
+ {12n+reset+e/2} {vdd} {22n-max(-d6,0)-e/2} {vdd} {22n-max(-d6,0)+e/2} 0 {22n+reset-e/2} 0
+ {22n+reset+e/2} {vdd} {32n-max(-d6,0)-e/2} {vdd} {32n-max(-d6,0)+e/2} 0 {32n+reset-e/2} 0
+ {32n+reset+e/2} {vdd} {42n-max(-d6,0)-e/2} {vdd} {42n-max(-d6,0)+e/2} 0 {42n+reset-e/2} 0
+ {42n+reset+e/2} {vdd} {52n-max(-d0,0)-e/2} {vdd} {52n-max(-d0,0)+e/2} 0 {52n+reset-e/2} 0
+ {52n+reset+e/2} {vdd} {62n-max(-d0,0)-e/2} {vdd} {62n-max(-d0,0)+e/2} 0 {62n+reset-e/2} 0
+ {62n+reset+e/2} {vdd} {72n-max(-d1,0)-e/2} {vdd} {72n-max(-d1,0)+e/2} 0 {72n+reset-e/2} 0
+ {72n+reset+e/2} {vdd} {82n-max(-d1,0)-e/2} {vdd} {82n-max(-d1,0)+e/2} 0 {82n+reset-e/2} 0
+ {82n+reset+e/2} {vdd} {92n-max(-d2,0)-e/2} {vdd} {92n-max(-d2,0)+e/2} 0 {92n+reset-e/2} 0
+ {92n+reset+e/2} {vdd} {102n-max(-d2,0)-e/2} {vdd} {102n-max(-d2,0)+e/2} 0 {102n+reset-e/2} 0
+ {102n+reset+e/2} {vdd} {112n-max(-d3,0)-e/2} {vdd} {112n-max(-d3,0)+e/2} 0 {112n+reset-e/2} 0
+ {112n+reset+e/2} {vdd} {122n-max(-d3,0)-e/2} {vdd} {122n-max(-d3,0)+e/2} 0 {122n+reset-e/2} 0
+ {122n+reset+e/2} {vdd} {132n-max(-d4,0)-e/2} {vdd} {132n-max(-d4,0)+e/2} 0 {132n+reset-e/2} 0
+ {132n+reset+e/2} {vdd} {142n-max(-d4,0)-e/2} {vdd} {142n-max(-d4,0)+e/2} 0 {142n+reset-e/2} 0
+ {142n+reset+e/2} {vdd} {152n-max(-d5,0)-e/2} {vdd} {152n-max(-d5,0)+e/2} 0 {152n+reset-e/2} 0
+ {152n+reset+e/2} {vdd} {162n-max(-d5,0)-e/2} {vdd} {162n-max(-d5,0)+e/2} 0 {162n+reset-e/2} 0
+ {162n+reset+e/2} {vdd} {172n-max(-d6,0)-e/2} {vdd} {172n-max(-d6,0)+e/2} 0 {172n+reset-e/2} 0
+ {172n+reset+e/2} {vdd} {182n-max(-d6,0)-e/2} {vdd} {182n-max(-d6,0)+e/2} 0 {182n+reset-e/2} 0
+ {182n+reset+e/2} {vdd} {192n-max(-d5,0)-e/2} {vdd} {192n-max(-d5,0)+e/2} 0 {192n+reset-e/2} 0
+ {192n+reset+e/2} {vdd} {202n-max(-d5,0)-e/2} {vdd} {202n-max(-d5,0)+e/2} 0 {202n+reset-e/2} 0
+ {202n+reset+e/2} {vdd} {212n-max(-d4,0)-e/2} {vdd} {212n-max(-d4,0)+e/2} 0 {212n+reset-e/2} 0
+ {212n+reset+e/2} {vdd} {222n-max(-d4,0)-e/2} {vdd} {222n-max(-d4,0)+e/2} 0 {222n+reset-e/2} 0
+ {222n+reset+e/2} {vdd} {232n-max(-d3,0)-e/2} {vdd} {232n-max(-d3,0)+e/2} 0 {232n+reset-e/2} 0
+ {232n+reset+e/2} {vdd} {242n-max(-d3,0)-e/2} {vdd} {242n-max(-d3,0)+e/2} 0 {242n+reset-e/2} 0
+ {242n+reset+e/2} {vdd} {252n-max(-d2,0)-e/2} {vdd} {252n-max(-d2,0)+e/2} 0 {252n+reset-e/2} 0
+ {252n+reset+e/2} {vdd} {262n-max(-d2,0)-e/2} {vdd} {262n-max(-d2,0)+e/2} 0 {262n+reset-e/2} 0
+ {262n+reset+e/2} {vdd} {272n-max(-d1,0)-e/2} {vdd} {272n-max(-d1,0)+e/2} 0 {272n+reset-e/2} 0
+ {272n+reset+e/2} {vdd} {282n-max(-d1,0)-e/2} {vdd} {282n-max(-d1,0)+e/2} 0 {282n+reset-e/2} 0
+ {282n+reset+e/2} {vdd} {292n-max(-d0,0)-e/2} {vdd} {292n-max(-d0,0)+e/2} 0 {292n+reset-e/2} 0
+ {292n+reset+e/2} {vdd} {302n-max(-d0,0)-e/2} {vdd} {302n-max(-d0,0)+e/2} 0 {302n+reset-e/2} 0
+ {302n+reset+e/2} {vdd})

Xup_first up_n up_in vdd 0 sg13g2_inv_2
Xup_out up up_n vdd 0 sg13g2_inv_4
Cw_up up 0 10f $ wire estimate
Xupb_first upb_n upb_in vdd 0 sg13g2_inv_2
Xupb_out upb upb_n vdd 0 sg13g2_inv_4
Cw_upb upb 0 10f $ wire estimate
Xdn_first dn_n dn_in vdd 0 sg13g2_inv_2
Xdn_out dn dn_n vdd 0 sg13g2_inv_4
Cw_dn dn 0 10f $ wire estimate
Xdnb_first dnb_n dnb_in vdd 0 sg13g2_inv_2
Xdnb_out dnb dnb_n vdd 0 sg13g2_inv_4
Cw_dnb dnb 0 10f $ wire estimate

* pump and filter, loaded by the oscillator's tune port
Xdut vdd 0 up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune cpf
Xport vtune 0 cap_cmim w={port_side} l={port_side}
Cw_vtune vtune 0 30f $ wire estimate

* The tune node starts at its level. Cz's node follows it through Rz in the operating point.
.ic v(vtune)={vtune_start}

* The glitch of a move is the largest excursion of vtune from the move to 0.1 ns before the
* next compare edge, against the same phase one period earlier, less the drift. The drift is
* that period-to-period difference over the 2 ns before the move, carried on as a decay to a
* constant where it shrinks geometrically and as a fitted line otherwise, so the old state's
* ripple, its net charge and what is left of earlier moves drop out. The first pulses of the
* new state are not in the figure. glitch.awk prints the worst over every move and
* level as peak_mv, with peak_case = 100 level + 10 from + to (level 1 at 0.3 V, 2 at vmid,
* 3 at vdd - 0.3 V), so 106 is the hop at 0.3 V.
.control
set noaskquit

* schedule for glitch.awk
echo "first_compare 2e-9" > glitch_schedule.txt
echo "period 10e-9" >> glitch_schedule.txt
echo "move_phase 5e-9" >> glitch_schedule.txt
echo "first_move 4" >> glitch_schedule.txt
echo "periods_per_state 2" >> glitch_schedule.txt
echo "states 6 0 1 2 3 4 5 6 5 4 3 2 1 0 6" >> glitch_schedule.txt

* one run per tune level, written on a 10 ps grid
foreach lev 0 1 2
  alterparam level = $lev
  reset
  tran 10p 312n 0 100p
  linearize v(vtune)
  wrdata glitch_level{$lev}.txt v(vtune)
end
.endc
.end
