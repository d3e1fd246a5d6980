=====================================
stayzero block benches at crossings
=====================================

Written by tools/crossings.py (make crossings) from one run of each block's
shortest bench at each crossing corner of crossings/crossings.toml, on the
schematic. Do not edit by hand. The status is signoff's own verdict of
each row, and the worst value is over the row's inputs and samples.

1 ss_cold_rclow (ss, -40 C, 1.7 V, poly and MIM low)
====================================================

The rows at ss_cold_rclow are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Where
     - Status
   * - startup
     - Bias start-up from a 10 us supply ramp to within 2 % of final current
     - at most 20
     - 12.676 us
     - ss_cold_rclow
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 69.243 deg
     - ss_cold_rclow closed=2
     - met on the schematic
   * - loop_vref
     - vref buffer loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ss_cold_rclow closed=1
     - met on the schematic
   * - ac
     - Closed-loop -3 dB bandwidth at gain 20 into 10 pF
     - at least 200
     - 2810 kHz
     - ss_cold_rclow vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 0.1 V out, divider and 10 pF on the output
     - at least 100
     - 111.15 dB
     - ss_cold_rclow vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 1.4 V out, divider and 10 pF on the output
     - at least 100
     - 121.07 dB
     - ss_cold_rclow vin=0.07
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 59.459 deg
     - ss_cold_rclow vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 37.09 nV/rtHz
     - ss_cold_rclow
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 80.353 deg
     - ss_cold_rclow
     - met on the schematic
   * - loop_null2
     - Null OP2 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ss_cold_rclow
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step
     - at least 50
     - 63.297 deg
     - ss_cold_rclow
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 64.247 deg
     - ss_cold_rclow vin=0.07
     - met on the schematic
   * - loop_null1
     - Correct OP1 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ss_cold_rclow
     - met on the schematic
   * - hold
     - Input offset after auto-zero, worst over the hold interval, 3 sigma
     - at least -50, at most 50
     - -2.2756 uV
     - ss_cold_rclow vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.23926 uV
     - ss_cold_rclow vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 2.9841 uV
     - ss_cold_rclow dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -3.3709 uV
     - ss_cold_rclow vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -3.3709 uV
     - ss_cold_rclow vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - -0.20014 uV
     - ss_cold_rclow rail=-1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 3.8412 uV
     - ss_cold_rclow delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.00042758 uV
     - ss_cold_rclow delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -13778 uV
     - ss_cold_rclow vin=0.005 vstep=0.065
     - missed on the schematic

2 ff_hot_lowv (ff, 125 C, 1.7 V, poly and MIM low)
==================================================

The rows at ff_hot_lowv are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Where
     - Status
   * - startup
     - Bias start-up from a 10 us supply ramp to within 2 % of final current
     - at most 20
     - 11.29 us
     - ff_hot_lowv
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 66.809 deg
     - ff_hot_lowv closed=2
     - met on the schematic
   * - loop_vref
     - vref buffer loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ff_hot_lowv closed=1
     - met on the schematic
   * - ac
     - Closed-loop -3 dB bandwidth at gain 20 into 10 pF
     - at least 200
     - 1965.1 kHz
     - ff_hot_lowv vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 0.1 V out, divider and 10 pF on the output
     - at least 100
     - 96.16 dB
     - ff_hot_lowv vin=0.005
     - missed on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 1.4 V out, divider and 10 pF on the output
     - at least 100
     - 111.12 dB
     - ff_hot_lowv vin=0.07
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 63.349 deg
     - ff_hot_lowv vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 45.407 nV/rtHz
     - ff_hot_lowv
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 81.984 deg
     - ff_hot_lowv
     - met on the schematic
   * - loop_null2
     - Null OP2 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ff_hot_lowv
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step
     - at least 50
     - 63.553 deg
     - ff_hot_lowv
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 67.002 deg
     - ff_hot_lowv vin=0.07
     - met on the schematic
   * - loop_null1
     - Correct OP1 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ff_hot_lowv
     - met on the schematic
   * - hold
     - Input offset after auto-zero, worst over the hold interval, 3 sigma
     - at least -50, at most 50
     - 8.0653 uV
     - ff_hot_lowv vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.29556 uV
     - ff_hot_lowv vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 33.148 uV
     - ff_hot_lowv dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -18.748 uV
     - ff_hot_lowv vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -18.748 uV
     - ff_hot_lowv vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - 1.2734 uV
     - ff_hot_lowv rail=-1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 7.1474 uV
     - ff_hot_lowv delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.0024014 uV
     - ff_hot_lowv delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -13986 uV
     - ff_hot_lowv vin=0.005 vstep=0.065
     - missed on the schematic

3 ss_hot_lowv (ss, 125 C, 1.7 V, poly and MIM high)
===================================================

The rows at ss_hot_lowv are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Where
     - Status
   * - startup
     - Bias start-up from a 10 us supply ramp to within 2 % of final current
     - at most 20
     - 11.843 us
     - ss_hot_lowv
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 68.869 deg
     - ss_hot_lowv closed=2
     - met on the schematic
   * - loop_vref
     - vref buffer loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ss_hot_lowv closed=1
     - met on the schematic
   * - ac
     - Closed-loop -3 dB bandwidth at gain 20 into 10 pF
     - at least 200
     - 1019.5 kHz
     - ss_hot_lowv vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 0.1 V out, divider and 10 pF on the output
     - at least 100
     - 100.04 dB
     - ss_hot_lowv vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 1.4 V out, divider and 10 pF on the output
     - at least 100
     - 115.56 dB
     - ss_hot_lowv vin=0.07
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 70.1 deg
     - ss_hot_lowv vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 52.647 nV/rtHz
     - ss_hot_lowv
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 81.772 deg
     - ss_hot_lowv
     - met on the schematic
   * - loop_null2
     - Null OP2 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ss_hot_lowv
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step
     - at least 50
     - 62.623 deg
     - ss_hot_lowv
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 65.41 deg
     - ss_hot_lowv vin=0.07
     - met on the schematic
   * - loop_null1
     - Correct OP1 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ss_hot_lowv
     - met on the schematic
   * - hold
     - Input offset after auto-zero, worst over the hold interval, 3 sigma
     - at least -50, at most 50
     - 5.4078 uV
     - ss_hot_lowv vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.24193 uV
     - ss_hot_lowv vin=0.07, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 10.196 uV
     - ss_hot_lowv dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -9.4006 uV
     - ss_hot_lowv vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -9.4006 uV
     - ss_hot_lowv vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - 0.81838 uV
     - ss_hot_lowv rail=-1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 8.3431 uV
     - ss_hot_lowv delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.0007828 uV
     - ss_hot_lowv delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -13973 uV
     - ss_hot_lowv vin=0.005 vstep=0.065
     - missed on the schematic

4 ff_cold_rchigh (ff, -40 C, 1.9 V, poly and MIM high)
======================================================

The rows at ff_cold_rchigh are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Where
     - Status
   * - startup
     - Bias start-up from a 10 us supply ramp to within 2 % of final current
     - at most 20
     - 13.17 us
     - ff_cold_rchigh
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 69.355 deg
     - ff_cold_rchigh closed=2
     - met on the schematic
   * - loop_vref
     - vref buffer loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ff_cold_rchigh closed=1
     - met on the schematic
   * - ac
     - Closed-loop -3 dB bandwidth at gain 20 into 10 pF
     - at least 200
     - 1261.9 kHz
     - ff_cold_rchigh vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 0.1 V out, divider and 10 pF on the output
     - at least 100
     - 108.25 dB
     - ff_cold_rchigh vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 1.4 V out, divider and 10 pF on the output
     - at least 100
     - 116.7 dB
     - ff_cold_rchigh vin=0.07
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 65.984 deg
     - ff_cold_rchigh vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 42.411 nV/rtHz
     - ff_cold_rchigh
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 83.04 deg
     - ff_cold_rchigh
     - met on the schematic
   * - loop_null2
     - Null OP2 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ff_cold_rchigh
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step
     - at least 50
     - 65.042 deg
     - ff_cold_rchigh
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 65.726 deg
     - ff_cold_rchigh vin=0.07
     - met on the schematic
   * - loop_null1
     - Correct OP1 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - ff_cold_rchigh
     - met on the schematic
   * - hold
     - Input offset after auto-zero, worst over the hold interval, 3 sigma
     - at least -50, at most 50
     - -2.8764 uV
     - ff_cold_rchigh vin=0.07, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.35696 uV
     - ff_cold_rchigh vin=0.07, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 4.293 uV
     - ff_cold_rchigh dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - 5.2267 uV
     - ff_cold_rchigh vin=0.005 vos1=-0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - 5.6922 uV
     - ff_cold_rchigh vdd=1.7 vin=0.005 vos1=-0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - -1.8718 uV
     - ff_cold_rchigh rail=-1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 8.9364 uV
     - ff_cold_rchigh delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.00039911 uV
     - ff_cold_rchigh delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -23631 uV
     - ff_cold_rchigh vin=0.005 vstep=0.065
     - missed on the schematic

5 sf (sf, 27 C, 1.8 V)
======================

The rows at sf are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Where
     - Status
   * - startup
     - Bias start-up from a 10 us supply ramp to within 2 % of final current
     - at most 20
     - 11.924 us
     - sf
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 69.863 deg
     - sf closed=2
     - met on the schematic
   * - loop_vref
     - vref buffer loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - sf closed=1
     - met on the schematic
   * - ac
     - Closed-loop -3 dB bandwidth at gain 20 into 10 pF
     - at least 200
     - 1642 kHz
     - sf vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 0.1 V out, divider and 10 pF on the output
     - at least 100
     - 106.64 dB
     - sf vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 1.4 V out, divider and 10 pF on the output
     - at least 100
     - 119.24 dB
     - sf vin=0.07
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 65.79 deg
     - sf vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 44.806 nV/rtHz
     - sf
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 81.902 deg
     - sf
     - met on the schematic
   * - loop_null2
     - Null OP2 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - sf
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step
     - at least 50
     - 64.088 deg
     - sf
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 65.562 deg
     - sf vin=0.07
     - met on the schematic
   * - loop_null1
     - Correct OP1 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - sf
     - met on the schematic
   * - hold
     - Input offset after auto-zero, worst over the hold interval, 3 sigma
     - at least -50, at most 50
     - -2.63 uV
     - sf vin=0.07, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.29921 uV
     - sf vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 3.1698 uV
     - sf dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -3.7056 uV
     - sf vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -3.9985 uV
     - sf vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - -1.9056 uV
     - sf rail=-1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 6.5936 uV
     - sf delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.00048195 uV
     - sf delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -18802 uV
     - sf vin=0.005 vstep=0.065
     - missed on the schematic

6 fs (fs, 27 C, 1.8 V)
======================

The rows at fs are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Where
     - Status
   * - startup
     - Bias start-up from a 10 us supply ramp to within 2 % of final current
     - at most 20
     - 11.685 us
     - fs
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 69.024 deg
     - fs closed=2
     - met on the schematic
   * - loop_vref
     - vref buffer loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - fs closed=1
     - met on the schematic
   * - ac
     - Closed-loop -3 dB bandwidth at gain 20 into 10 pF
     - at least 200
     - 1645.8 kHz
     - fs vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 0.1 V out, divider and 10 pF on the output
     - at least 100
     - 108.03 dB
     - fs vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 1.4 V out, divider and 10 pF on the output
     - at least 100
     - 120.82 dB
     - fs vin=0.07
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 66.256 deg
     - fs vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 44.327 nV/rtHz
     - fs
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 82.328 deg
     - fs
     - met on the schematic
   * - loop_null2
     - Null OP2 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - fs
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step
     - at least 50
     - 64.326 deg
     - fs
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 65.772 deg
     - fs vin=0.07
     - met on the schematic
   * - loop_null1
     - Correct OP1 loop negative at DC (1 for T > 0 in 1 / (1 + T))
     - at least 1
     - 1
     - fs
     - met on the schematic
   * - hold
     - Input offset after auto-zero, worst over the hold interval, 3 sigma
     - at least -50, at most 50
     - -3.3914 uV
     - fs vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.26785 uV
     - fs vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 7.8945 uV
     - fs dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -5.5733 uV
     - fs vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -6.5631 uV
     - fs vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - 0.33498 uV
     - fs rail=-1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 6.0247 uV
     - fs delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.00050886 uV
     - fs delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -18813 uV
     - fs vin=0.005 vstep=0.065
     - missed on the schematic
