*------------------------------------------------------------------------------
* op2.spice  nulling amplifier of the auto-zero loop
*------------------------------------------------------------------------------
.subckt op2 inp inn out adjp adjn vref sense1 corr1 ibias vdd vss

* bias mirror, 0.5 uA a finger of 4/2
xreference     ibias   ibias     vdd       vdd     sky130_fd_pr__pfet_01v8      w=16    l=2     nf=4   ad=2.32   as=3.48   pd=17.16   ps=25.74   $ 2 uA reference in four fingers
xtail          tail    ibias     vdd       vdd     sky130_fd_pr__pfet_01v8      w=48    l=2     nf=12  ad=6.96   as=8.12   pd=51.48   ps=60.06   $ 6 uA input tail
xadjust_tail   adjust  ibias     vdd       vdd     sky130_fd_pr__pfet_01v8      w=12    l=2     nf=3   ad=2.32   as=2.32   pd=17.16   ps=17.16   $ 1.5 uA, 0.14 V of headroom left at ss, -40 C, 1.7 V
xload          out     ibias     vdd       vdd     sky130_fd_pr__pfet_01v8      w=96    l=2     nf=24  ad=13.92  as=15.08  pd=102.96  ps=111.54  $ 12 uA, for a higher second pole into the hold

* input pair and mirror
xinp           first   inp       tail      tail    sky130_fd_pr__pfet_01v8      w=80    l=3     nf=8   ad=11.6   as=14.5   pd=82.32   ps=102.9   $ 3 uA in weak inversion for gm, 240 um2 for 0.53 mV sigma
xinn           mirror  inn       tail      tail    sky130_fd_pr__pfet_01v8      w=80    l=3     nf=8   ad=11.6   as=14.5   pd=82.32   ps=102.9   $ matched to xinp
xmirror_diode  mirror  mirror    vss       vss     sky130_fd_pr__nfet_01v8      w=12    l=6     nf=3   ad=2.32   as=2.32   pd=17.16   ps=17.16   $ 3.75 uA, long for gain, 72 um2 for matching
xmirror_out    first   mirror    vss       vss     sky130_fd_pr__nfet_01v8      w=12    l=6     nf=3   ad=2.32   as=2.32   pd=17.16   ps=17.16   $ matched to xmirror_diode

* adjust pair
* xadjp drains into the inn side, so a rise of adjp lowers out, the opposite
* of OP1. The null loop closes through op2 alone and needs this sense to be
* negative.
xadjp          mirror  adjp      adjust_p  adjust  sky130_fd_pr__pfet_01v8_lvt  w=2     l=6     nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58    $ 0.75 uA, W/L of 1/3 keeps the source above the mirror node at ff, 125 C
xadjn          first   adjn      adjust_n  adjust  sky130_fd_pr__pfet_01v8_lvt  w=2     l=6     nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58    $ matched to xadjp
xradjp         adjust  adjust_p  vss               sky130_fd_pr__res_high_po    w=0.35  l=60                                                     $ 60 kohm, gm about 1/14 of the input pair
xradjn         adjust  adjust_n  vss               sky130_fd_pr__res_high_po    w=0.35  l=60                                                     $ matched to xradjp

* second stage and compensation
xdriver        out     first     vss       vss     sky130_fd_pr__nfet_01v8      w=48    l=4     nf=12  ad=6.96   as=8.12   pd=51.48   ps=60.06   $ 12 uA, long for gain, wide enough to keep the gain near 0.2 V out
xrzero         first   miller    vss               sky130_fd_pr__res_high_po    w=0.69  l=32                                                     $ 16 kohm, above 1/gm of xdriver
xcmiller       miller  out                         sky130_fd_pr__cap_mim_m3_1   w=26.5  l=26.5                                                   $ 1.43 pF, GBW 5.6 MHz, so the correct OP1 loop crosses well below OP1's closed-loop pole

* sense-step clamp
* Open loop in the sense step, OP2 runs its output to ground on a negative
* error of OP1 and winds its driver's gate up, and the correct step then pulls
* OP1's hold to ground before OP2 can turn. Below the clamp level xclamp
* passes the first stage's current from first into out, so the driver's gate
* stays at its working level and out near the bottom of the hold window. The
* level comes from vref, because a level that follows the bias current rises to
* mid-window at 125 C, where the clamp's weak-inversion tail lifts out in every
* sense step.
xclamp_leg      clamp_gate   ibias        vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.8   l=2     nf=1  ad=0.232   as=0.232   pd=2.18   ps=2.18   $ 0.1 uA into the replica, a fifth of a reference finger
xclamp_replica  clamp_gate   clamp_gate   clamp_tap    vss  sky130_fd_pr__nfet_01v8  w=4     l=2     nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matched to xclamp, one Vgs over the tap
xrclamp_top     vref         clamp_tap    vss               sky130_fd_pr__res_high_po  w=0.35  l=220                                                $ 220 kohm over 180 kohm, tap at 0.45 vref (0.17 to 0.19 V)
xrclamp_bottom  clamp_tap    vss          vss               sky130_fd_pr__res_high_po  w=0.35  l=180                                                $ 1 uA from vref, stiff against the replica's 0.1 uA
xclamp          first        clamp_on     out          vss  sky130_fd_pr__nfet_01v8  w=4     l=2     nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58   $ L 2, so that it leaks little into first while its gate is low

* clamp gate
* The gate takes the replica level only while sense1 is high and corr1 has
* been low for two slow stages, so it falls before OP1's hold closes and rises
* after it has opened, and its charge through xclamp never lands on the hold.
xfree_n         free         corr1        vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum inverter
xfree_p         free         corr1        vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ twice the NMOS width for equal edges
xdelay1_n       free_bar     free         vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2           ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ L 2 for about 2 ns a stage
xdelay1_p       free_bar     free         vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=2           ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ L 2, twice the NMOS width
xdelay2_n       free_late    free_bar     vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2           ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as xdelay1_n
xdelay2_p       free_late    free_bar     vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=2           ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ as xdelay1_p
xnand_sense_n   disable      sense1       nand_mid     vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15        ad=0.3654  as=0.3654  pd=3.1    ps=3.1    $ three times minimum width for the series stack
xnand_free_n    nand_mid     free         nand_low     vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15        ad=0.3654  as=0.3654  pd=3.1    ps=3.1    $ in series with xnand_sense_n
xnand_late_n    nand_low     free_late    vss          vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15        ad=0.3654  as=0.3654  pd=3.1    ps=3.1    $ in series with xnand_free_n
xnand_sense_p   disable      sense1       vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ NAND pull-up on sense1
xnand_free_p    disable      free         vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ NAND pull-up on free
xnand_late_p    disable      free_late    vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ NAND pull-up on free_late
xenable_n       enable       disable      vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum inverter
xenable_p       enable       disable      vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ as xfree_p
xclamp_pass     clamp_gate   enable       clamp_on     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ passes the replica level, gate 1 V above it
xclamp_off      clamp_on     disable      vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ holds the clamp gate at vss

* estimated wire loads
cw_tail         tail          vss  5f
cw_first        first         vss  5f
cw_mirror       mirror        vss  5f
cw_adjust       adjust        vss  3f
cw_adjust_p     adjust_p      vss  2f
cw_adjust_n     adjust_n      vss  2f
cw_miller       miller        vss  2f
cw_clamp_gate   clamp_gate    vss  2f
cw_clamp_tap    clamp_tap     vss  2f
cw_clamp_on     clamp_on      vss  2f
cw_free         free          vss  2f
cw_free_bar     free_bar      vss  1f
cw_free_late    free_late     vss  1f
cw_disable      disable       vss  2f
cw_enable       enable        vss  1f
cw_nand_mid     nand_mid      vss  1f
cw_nand_low     nand_low      vss  1f

.ends op2
