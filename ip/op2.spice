*------------------------------------------------------------------------------
* op2.spice  nulling amplifier of the auto-zero loop
*------------------------------------------------------------------------------
.subckt op2 inp inn out adjp adjn ibias vdd vss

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

* estimated wire loads
cw_tail      tail      vss  5f
cw_first     first     vss  5f
cw_mirror    mirror    vss  5f
cw_adjust    adjust    vss  3f
cw_adjust_p  adjust_p  vss  2f
cw_adjust_n  adjust_n  vss  2f
cw_miller    miller    vss  2f

.ends op2
