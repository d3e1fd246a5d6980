*------------------------------------------------------------------------------
* op2.spice  nulling amplifier of the auto-zero loop
*------------------------------------------------------------------------------

.subckt op2 inp inm out adjp adjn ibias vdd vss

*------------------------------------------------------------------------------
* Bias mirror, 0.5 uA a finger of 4/2
*------------------------------------------------------------------------------

* diode for the 2 uA reference, four fingers
Xmpb      ibias  ibias  vdd    vdd    sky130_fd_pr__pfet_01v8     w=16 l=2 nf=4  ad=2.32 as=3.48 pd=17.16 ps=25.74
* input tail 6 uA, twelve fingers
Xmpt      tail   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8     w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* adjust tail 1.5 uA, three fingers, 0.14 V of headroom left at ss, -40 C, 1.7 V
Xmpa      acs    ibias  vdd    vdd    sky130_fd_pr__pfet_01v8     w=12 l=2 nf=3  ad=2.32 as=2.32 pd=17.16 ps=17.16
* second stage load 12 uA, twenty-four fingers, for a higher second pole into the hold
Xmp7      out    ibias  vdd    vdd    sky130_fd_pr__pfet_01v8     w=96 l=2 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54

*------------------------------------------------------------------------------
* Input pair and mirror
*------------------------------------------------------------------------------

* 3 uA in weak inversion for gm, 240 um2 gives 0.53 mV sigma
Xm1       n1     inp    tail   tail   sky130_fd_pr__pfet_01v8     w=80 l=3 nf=8  ad=11.6 as=14.5 pd=82.32 ps=102.9
* matches m1
Xm2       n2     inm    tail   tail   sky130_fd_pr__pfet_01v8     w=80 l=3 nf=8  ad=11.6 as=14.5 pd=82.32 ps=102.9
* mirror diode 3.75 uA, long channel for gain, 72 um2 for matching
Xm3       n2     n2     vss    vss    sky130_fd_pr__nfet_01v8     w=12 l=6 nf=3  ad=2.32 as=2.32 pd=17.16 ps=17.16
* matches m3
Xm4       n1     n2     vss    vss    sky130_fd_pr__nfet_01v8     w=12 l=6 nf=3  ad=2.32 as=2.32 pd=17.16 ps=17.16

*------------------------------------------------------------------------------
* Adjust pair
*------------------------------------------------------------------------------

* The adjp device drains into the inm side, so a rise of adjp lowers out.
* The null loop closes through op2 alone and needs this sense to be negative.
* 0.75 uA, W/L of 1/3 keeps the source above the mirror node at ff, 125 C
Xma1      n2     adjp   as1    acs    sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches ma1
Xma2      n1     adjn   as2    acs    sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
* 60 kohm degeneration sets gm to about 1/14 of the input pair
Xra1      acs    as1    vss    sky130_fd_pr__res_high_po w=0.35 l=60
* matches ra1
Xra2      acs    as2    vss    sky130_fd_pr__res_high_po w=0.35 l=60

*------------------------------------------------------------------------------
* Second stage and compensation
*------------------------------------------------------------------------------

* 12 uA, long channel for gain, wide enough to keep the gain near 0.2 V out
Xm6       out    n1     vss    vss    sky130_fd_pr__nfet_01v8     w=48 l=4 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* 16 kohm nulling resistor, above 1/gm of m6
Xrz       n1     nz     vss    sky130_fd_pr__res_high_po w=0.69 l=32
* 1.43 pF Miller capacitor, GBW 5.6 MHz, so that the correct OP1 loop crosses
* well below the closed-loop pole of OP1
Xcc       nz     out    sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------

cw_tail   tail   vss  5f
cw_n1     n1     vss  5f
cw_n2     n2     vss  5f
cw_acs    acs    vss  3f
cw_as1    as1    vss  2f
cw_as2    as2    vss  2f
cw_nz     nz     vss  2f

.ends op2
