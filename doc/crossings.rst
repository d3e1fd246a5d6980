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
     - 12.694 us
     - ss_cold_rclow
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 64.191 deg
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
     - 2804.1 kHz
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
     - 59.568 deg
     - ss_cold_rclow vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 37.091 nV/rtHz
     - ss_cold_rclow
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 80.356 deg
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
     - 63.294 deg
     - ss_cold_rclow
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 64.244 deg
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
     - -3.5003 uV
     - ss_cold_rclow vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.24094 uV
     - ss_cold_rclow vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 3.0725 uV
     - ss_cold_rclow dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -4.2168 uV
     - ss_cold_rclow vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -4.2168 uV
     - ss_cold_rclow vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - -0.4173 uV
     - ss_cold_rclow rail=1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 3.6407 uV
     - ss_cold_rclow delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.00043252 uV
     - ss_cold_rclow delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -13798 uV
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
     - 11.282 us
     - ff_hot_lowv
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 63.582 deg
     - ff_hot_lowv closed=1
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
     - 1959.6 kHz
     - ff_hot_lowv vin=0.005
     - met on the schematic
   * - gain
     - OP1's open-loop DC gain in service at 0.1 V out, divider and 10 pF on the output
     - at least 100
     - 96.161 dB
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
     - 63.472 deg
     - ff_hot_lowv vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 45.408 nV/rtHz
     - ff_hot_lowv
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 81.992 deg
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
     - 63.56 deg
     - ff_hot_lowv
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 67.009 deg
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
     - 9.4238 uV
     - ff_hot_lowv vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.29779 uV
     - ff_hot_lowv vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 33.288 uV
     - ff_hot_lowv dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -18.728 uV
     - ff_hot_lowv vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -18.728 uV
     - ff_hot_lowv vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - 1.0681 uV
     - ff_hot_lowv rail=-1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 6.8188 uV
     - ff_hot_lowv delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.0024345 uV
     - ff_hot_lowv delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -13999 uV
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
     - 11.838 us
     - ss_hot_lowv
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 65.133 deg
     - ss_hot_lowv closed=1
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
     - 1017.4 kHz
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
     - 70.187 deg
     - ss_hot_lowv vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 52.648 nV/rtHz
     - ss_hot_lowv
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 81.779 deg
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
     - 62.628 deg
     - ss_hot_lowv
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 65.415 deg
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
     - 5.8345 uV
     - ss_hot_lowv vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.28015 uV
     - ss_hot_lowv vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 13.012 uV
     - ss_hot_lowv dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - 12.867 uV
     - ss_hot_lowv vin=0.005 vos1=-0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - 12.867 uV
     - ss_hot_lowv vdd=1.7 vin=0.005 vos1=-0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - 0.63034 uV
     - ss_hot_lowv rail=-1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 7.9024 uV
     - ss_hot_lowv delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.00079246 uV
     - ss_hot_lowv delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -14011 uV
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
     - 13.175 us
     - ff_cold_rchigh
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 63.373 deg
     - ff_cold_rchigh closed=1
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
     - 1259.1 kHz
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
     - 66.059 deg
     - ff_cold_rchigh vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 42.412 nV/rtHz
     - ff_cold_rchigh
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 83.039 deg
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
     - 65.037 deg
     - ff_cold_rchigh
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 65.722 deg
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
     - 15.203 uV
     - ff_cold_rchigh vin=0.07, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 2.1981 uV
     - ff_cold_rchigh vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 4.4181 uV
     - ff_cold_rchigh dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -6.7386 uV
     - ff_cold_rchigh vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - 8.0068 uV
     - ff_cold_rchigh vdd=1.7 vin=0.005 vos1=-0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - -0.92281 uV
     - ff_cold_rchigh rail=-1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 8.7207 uV
     - ff_cold_rchigh delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.0004049 uV
     - ff_cold_rchigh delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -23632 uV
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
     - 11.9 us
     - sf
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 65.316 deg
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
     - 1637.8 kHz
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
     - 65.88 deg
     - sf vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 44.807 nV/rtHz
     - sf
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 81.903 deg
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
     - 64.086 deg
     - sf
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 65.56 deg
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
     - -4.1387 uV
     - sf vin=0.07, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.30652 uV
     - sf vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 3.3199 uV
     - sf dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -3.8144 uV
     - sf vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -4.0986 uV
     - sf vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - -1.054 uV
     - sf rail=-1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 6.3161 uV
     - sf delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.00048869 uV
     - sf delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -18865 uV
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
     - 11.687 us
     - fs
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 64.618 deg
     - fs closed=1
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
     - 1641.5 kHz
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
     - 66.349 deg
     - fs vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 44.328 nV/rtHz
     - fs
     - met on the schematic
   * - loop_null2
     - Phase margin of the OP2 nulling loop in the null OP2 step
     - at least 50
     - 82.334 deg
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
     - 64.328 deg
     - fs
     - met on the schematic
   * - loop_null1
     - Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out)
     - at least 50
     - 65.774 deg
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
     - -4.797 uV
     - fs vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.27412 uV
     - fs vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 7.9318 uV
     - fs dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -4699.5 uV
     - fs vin=0.005 vos1=0.009
     - missed on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -7246.3 uV
     - fs vdd=1.7 vin=0.005 vos1=0.009
     - missed on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - -0.41682 uV
     - fs rail=1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 5.7664 uV
     - fs delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1
     - at least -5, at most 5
     - 0.00051568 uV
     - fs delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065
     - met on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -18852 uV
     - fs vin=0.005 vstep=0.065
     - missed on the schematic
