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
     - 12.728 us
     - ss_cold_rclow
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 64.19 deg
     - ss_cold_rclow closed=1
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
     - 2120.7 kHz
     - ss_cold_rclow vin=0.005
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 58.486 deg
     - ss_cold_rclow vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 30.116 nV/rtHz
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
     - 62.298 deg
     - ss_cold_rclow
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
     - -2.6884 uV
     - ss_cold_rclow vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.14988 uV
     - ss_cold_rclow vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 3.064 uV
     - ss_cold_rclow dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -3.6911 uV
     - ss_cold_rclow vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -3.6911 uV
     - ss_cold_rclow vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - -0.57497 uV
     - ss_cold_rclow rail=1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 121.39 uV
     - ss_cold_rclow tstep=4.71e-05 vin=0.005 vstep=0.065 window=5.01e-05
     - missed on the schematic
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
     - 11.271 us
     - ff_hot_lowv
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 63.569 deg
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
     - 1228.9 kHz
     - ff_hot_lowv vin=0.005
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 63.699 deg
     - ff_hot_lowv vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 39.524 nV/rtHz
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
     - 60.534 deg
     - ff_hot_lowv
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
     - 7.8797 uV
     - ff_hot_lowv vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.16036 uV
     - ff_hot_lowv vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 35.574 uV
     - ff_hot_lowv dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -20.149 uV
     - ff_hot_lowv vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -20.149 uV
     - ff_hot_lowv vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - 3.1628 uV
     - ff_hot_lowv rail=-1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 84.426 uV
     - ff_hot_lowv tstep=4.71e-05 vin=0.005 vstep=0.065 window=5.01e-05
     - missed on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -13992 uV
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
     - 65.13 deg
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
     - 792.48 kHz
     - ss_hot_lowv vin=0.005
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 69.761 deg
     - ss_hot_lowv vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 44.306 nV/rtHz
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
     - 61.33 deg
     - ss_hot_lowv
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
     - 5.6138 uV
     - ss_hot_lowv vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - -0.59467 uV
     - ss_hot_lowv vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 36.468 uV
     - ss_hot_lowv dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - 43.758 uV
     - ss_hot_lowv vin=0.005 vos1=-0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - 43.758 uV
     - ss_hot_lowv vdd=1.7 vin=0.005 vos1=-0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - 1.4147 uV
     - ss_hot_lowv rail=1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 62.293 uV
     - ss_hot_lowv tstep=4.71e-05 vin=0.005 vstep=0.065 window=5.01e-05
     - missed on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -14007 uV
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
     - 13.218 us
     - ff_cold_rchigh
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 63.372 deg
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
     - 1081.7 kHz
     - ff_cold_rchigh vin=0.005
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 66.055 deg
     - ff_cold_rchigh vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 34.768 nV/rtHz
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
     - 65.453 deg
     - ff_cold_rchigh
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
     - 8.6594 uV
     - ff_cold_rchigh vin=0.07, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 1.4862 uV
     - ff_cold_rchigh vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 4.9524 uV
     - ff_cold_rchigh dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - 5.2884 uV
     - ff_cold_rchigh vin=0.005 vos1=-0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - 10.909 uV
     - ff_cold_rchigh vdd=1.7 vin=0.005 vos1=-0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - -0.74762 uV
     - ff_cold_rchigh rail=1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 148.56 uV
     - ff_cold_rchigh tstep=4.71e-05 vin=0.005 vstep=0.065 window=5.01e-05
     - missed on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -23544 uV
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
     - 12.037 us
     - sf
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 65.315 deg
     - sf closed=1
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
     - 1274.4 kHz
     - sf vin=0.005
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 65.351 deg
     - sf vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 37.185 nV/rtHz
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
     - 63.197 deg
     - sf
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
     - -3.1133 uV
     - sf vin=0.07, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.20866 uV
     - sf vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 3.0616 uV
     - sf dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -3.856 uV
     - sf vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -4.1198 uV
     - sf vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - -0.70922 uV
     - sf rail=1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 127.19 uV
     - sf tstep=4.71e-05 vin=0.005 vstep=0.065 window=5.01e-05
     - missed on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -18866 uV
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
     - 11.75 us
     - fs
     - met on the schematic
   * - loop_vref
     - Phase margin of the vref buffer, loaded by both hold networks, either hold closed
     - at least 50
     - 64.615 deg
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
     - 1282.6 kHz
     - fs vin=0.005
     - met on the schematic
   * - loop_signal
     - Phase margin of the signal loop, gain 20 into 10 pF
     - at least 50
     - 65.549 deg
     - fs vin=0.07
     - met on the schematic
   * - noise
     - Input noise density at 10 kHz, amplify phase, estimate from .noise
     - at most 60
     - 36.429 nV/rtHz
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
     - 63.88 deg
     - fs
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
     - 3.733 uV
     - fs vin=0.07, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset drift across one hold interval at 125 C, fast corner, 3 sigma
     - at least -20, at most 20
     - 0.16045 uV
     - fs vin=0.005, 3sigma of 10 samples
     - met on the schematic
   * - hold
     - Offset after auto-zero with a 9 mV threshold shift on one OP2 input device
     - at least -50, at most 50
     - 7.6316 uV
     - fs dvt_op2=0.009 vin=0.005
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign
     - at least -50, at most 50
     - -8.2885 uV
     - fs vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V
     - at least -50, at most 50
     - -21.492 uV
     - fs vdd=1.7 vin=0.005 vos1=0.009
     - met on the schematic
   * - hold
     - Offset over the hold interval with OP2's output pulled to either rail
     - at least -50, at most 50
     - -0.42467 uV
     - fs rail=1 vin=0.005
     - met on the schematic
   * - hold
     - Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval
     - at least -50, at most 50
     - 169.49 uV
     - fs tstep=4.71e-05 vin=0.005 vstep=0.065 window=5.01e-05
     - missed on the schematic
   * - hold
     - Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens
     - at least -50, at most 50
     - -18852 uV
     - fs vin=0.005 vstep=0.065
     - missed on the schematic
