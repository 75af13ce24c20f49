.. Written by doc/figures.py from the signoff run of issue 28 and from the Liberty of lustick/charlib in the same make test run.

.. begin ports

.. list-table:: Ports of lustick_dycml_buf_1, max_capacitance from the cell source
   :header-rows: 1
   :widths: 10 10 50 20

   * - Port
     - Direction
     - Level
     - max_capacitance (fF)
   * - ``A``
     - input
     - DyCML, VDD - 0.1 V high, 0.4 x VDD low
     - 
   * - ``A_N``
     - input
     - DyCML, VDD - 0.1 V high, 0.4 x VDD low
     - 
   * - ``CLK``
     - input
     - full swing
     - 
   * - ``CLKO``
     - output
     - full swing
     - 60.5
   * - ``Y``
     - output
     - DyCML, precharged to VDD, falls below 0.4 x VDD
     - 8.6
   * - ``Y_N``
     - output
     - DyCML, precharged to VDD, falls below 0.4 x VDD
     - 8.6
   * - ``VDD``
     - supply
     - supply
     - 
   * - ``VSS``
     - supply
     - ground
     - 

.. end ports

.. begin devices

.. list-table:: Devices of lustick_dycml_buf_1, 24 in all, from the cell source
   :header-rows: 1
   :widths: 10 16 12 8 8 10 10 10

   * - Device
     - Type
     - W, all fingers (um)
     - L (um)
     - Fingers
     - Drain
     - Gate
     - Source
   * - ``m1``
     - sg13_lv_nmos
     - 1.40
     - 0.13
     - 2
     - tail
     - CLK
     - dc
   * - ``m2``
     - sg13_lv_nmos
     - 0.70
     - 0.13
     - 1
     - dc
     - clk_n
     - VSS
   * - ``m3``
     - sg13_lv_nmos
     - 0.70
     - 0.13
     - 1
     - Y_N
     - A
     - tail
   * - ``m4``
     - sg13_lv_nmos
     - 0.70
     - 0.13
     - 1
     - Y
     - A_N
     - tail
   * - ``m5``
     - sg13_lv_pmos
     - 0.70
     - 0.13
     - 1
     - Y
     - CLK
     - VDD
   * - ``m6``
     - sg13_lv_pmos
     - 0.70
     - 0.13
     - 1
     - Y_N
     - CLK
     - VDD
   * - ``m7``
     - sg13_lv_pmos
     - 0.70
     - 0.13
     - 1
     - Y
     - Y_N
     - VDD
   * - ``m8``
     - sg13_lv_pmos
     - 0.70
     - 0.13
     - 1
     - Y_N
     - Y
     - VDD
   * - ``c1``
     - sg13_lv_pmos
     - 2.10
     - 4.00
     - 2
     - VDD
     - dc
     - VDD
   * - ``mckp``
     - sg13_lv_pmos
     - 0.70
     - 0.13
     - 1
     - clk_n
     - CLK
     - VDD
   * - ``mckn``
     - sg13_lv_nmos
     - 0.70
     - 0.13
     - 1
     - clk_n
     - CLK
     - VSS
   * - ``md1``
     - sg13_lv_pmos
     - 1.40
     - 0.13
     - 2
     - det
     - Y
     - VDD
   * - ``md2``
     - sg13_lv_pmos
     - 1.40
     - 0.13
     - 2
     - det
     - Y_N
     - VDD
   * - ``mdr``
     - sg13_lv_nmos
     - 0.30
     - 0.13
     - 1
     - det
     - clk_n2
     - VSS
   * - ``mckp2``
     - sg13_lv_pmos
     - 0.70
     - 0.13
     - 1
     - clk_n2
     - CLK
     - VDD
   * - ``mckn2``
     - sg13_lv_nmos
     - 0.30
     - 0.13
     - 1
     - clk_n2
     - CLK
     - VSS
   * - ``mgp1``
     - sg13_lv_pmos
     - 0.30
     - 0.13
     - 1
     - clko_n
     - det
     - VDD
   * - ``mgp2``
     - sg13_lv_pmos
     - 1.40
     - 0.13
     - 2
     - clko_n
     - CLK
     - VDD
   * - ``mgn1a``
     - sg13_lv_nmos
     - 0.70
     - 0.13
     - 1
     - clko_n
     - det
     - stack_a
   * - ``mgn2a``
     - sg13_lv_nmos
     - 0.70
     - 0.13
     - 1
     - stack_a
     - CLK
     - VSS
   * - ``mgn1b``
     - sg13_lv_nmos
     - 0.70
     - 0.13
     - 1
     - clko_n
     - det
     - stack_b
   * - ``mgn2b``
     - sg13_lv_nmos
     - 0.70
     - 0.13
     - 1
     - stack_b
     - CLK
     - VSS
   * - ``mop``
     - sg13_lv_pmos
     - 2.80
     - 0.13
     - 4
     - CLKO
     - clko_n
     - VDD
   * - ``mon``
     - sg13_lv_nmos
     - 1.40
     - 0.13
     - 2
     - CLKO
     - clko_n
     - VSS

.. end devices

.. begin area

.. list-table:: Size of the buffer from the signoff run of issue 28, beside the kit latch
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - ``lustick_dycml_buf_1``
     - 32.16
     - 3.36
     - 108.06
   * - ``sg13g2_dlhq_1`` (kit)
     - 8.16
     - 3.78
     - 30.84
   * - ratio
     - 3.94
     - 
     - 3.50

.. end area

.. begin rows

.. list-table:: Specification rows at each corner, from the signoff run of issue 28, missed values in bold
   :header-rows: 1
   :widths: 12 24 12 9 9 9 9 16

   * - Row
     - Figure
     - Limit
     - typ_1p20V_25C
     - slow_1p08V_125C
     - typ_1p00V_25C
     - slow_0p90V_125C
     - Status
   * - ``buf_swing``
     - differential swing
     - at least 0.6 of vdd
     - 0.821
     - 0.815
     - 0.823
     - 0.806
     - met
   * - ``buf_high``
     - the output that stays high
     - at most 0.1 V
     - **0.150**
     - **0.136**
     - **0.126**
     - **0.108**
     - missed
   * - ``buf_discharge``
     - one output discharges every cycle
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - ``buf_fall_spread``
     - evaluation delay matching
     - at most 10 %
     - **12.6**
     - **13.7**
     - **15.0**
     - **14.8**
     - missed
   * - ``buf_rise_spread``
     - precharge delay matching
     - at most 10 %
     - 4.5
     - 4.7
     - 4.8
     - 4.7
     - met
   * - ``buf_clko``
     - completion output reaches its rails
     - at most 0.1 of vdd
     - 0.0016
     - 0.0048
     - 0.0038
     - **0.985**
     - missed at slow_0p90V_125C
   * - ``buf_cascade``
     - right when fed, clocked and loaded by real stages
     - at least 1
     - 1
     - **0**
     - **0**
     - **0**
     - missed at slow_1p08V_125C, typ_1p00V_25C, slow_0p90V_125C
   * - ``buf_kit``
     - delay against sg13g2_inv_1 at the same load
     - at most 1 (stretch)
     - **2.18**
     - **2.39**
     - **2.69**
     - **3.07**
     - missed
   * - ``buf_light_swing``
     - differential swing with a fifth of max_capacitance on each output (load_scale = 0.2)
     - at least 0.6 of vdd
     - 0.855
     - 0.854
     - 0.864
     - 0.855
     - met
   * - ``buf_light_high``
     - the output that stays high, with a fifth of max_capacitance on each output (load_scale = 0.2)
     - at most 0.1 V
     - **0.287**
     - **0.262**
     - **0.244**
     - **0.222**
     - missed
   * - ``buf_t_c``
     - CLK rise to CLKO rise, inside the 1 ns evaluation phase
     - at most 1000 ps
     - 357
     - 617
     - 632
     - no value
     - no value at slow_0p90V_125C
   * - ``buf_t_r``
     - CLK fall to CLKO fall, inside the 1 ns precharge phase
     - at most 1000 ps
     - 147
     - 236
     - 219
     - no value
     - no value at slow_0p90V_125C

.. end rows

.. begin checks

.. list-table:: Checks of the signoff run of issue 28, verdict OPEN
   :header-rows: 1

   * - Check
     - Status
   * - ``lock``
     - pass
   * - ``drc``
     - open
   * - ``abutment``
     - pass
   * - ``lvs``
     - pass
   * - ``pex``
     - pass
   * - ``lef``
     - pass
   * - ``original``
     - pass
   * - ``routed``
     - pass
   * - ``logic``
     - pass
   * - ``liberty``
     - pass
   * - ``arcs``
     - pass
   * - ``spec``
     - open
   * - ``rebuilt``
     - pass
   * - ``goals``
     - n/a
   * - ``faults``
     - pass

.. end checks

.. begin timing

.. list-table:: Timing in ps, from the Liberty of lustick/charlib in the same make test run
   :header-rows: 1
   :widths: 24 24 13 13 13 13

   * - Arc
     - Condition
     - typ_1p20V_25C
     - slow_1p08V_125C
     - typ_1p00V_25C
     - slow_0p90V_125C
   * - CLK rise to Y fall
     - CLK slew 60 ps, load 8.6 fF
     - 60.5
     - 110.8
     - 116.7
     - 217.4
   * - CLK rise to Y_N fall
     - CLK slew 60 ps, load 8.6 fF
     - 65.5
     - 120.3
     - 126.9
     - 238.0
   * - CLK fall to Y rise
     - CLK slew 60 ps, load 8.6 fF
     - 166.5
     - 218.9
     - 211.1
     - 292.5
   * - CLK fall to Y_N rise
     - CLK slew 60 ps, load 8.6 fF
     - 171.8
     - 227.2
     - 219.0
     - 304.2
   * - CLK rise to CLKO rise
     - CLK slew 60 ps, load 60.5 fF
     - 303.6
     - 510.1
     - 504.6
     - 901.7
   * - CLK fall to CLKO fall
     - CLK slew 60 ps, load 60.5 fF
     - 176.1
     - 243.8
     - 233.5
     - 340.3
   * - CLK min_pulse_width_high
     - 
     - 382.1
     - 660.9
     - 679.2
     - 1273.5
   * - A setup, fall to CLK rise
     - CLK slew 60 ps
     - -50.0
     - -84.4
     - -93.8
     - -131.2
   * - A_N setup, fall to CLK rise
     - CLK slew 60 ps
     - -50.0
     - -84.4
     - -90.6
     - -134.4
   * - A hold, CLK fall to rise
     - CLK slew 60 ps
     - -62.5
     - -97.7
     - -113.3
     - -179.7
   * - A_N hold, CLK fall to rise
     - CLK slew 60 ps
     - -62.5
     - -101.6
     - -117.2
     - -187.5

.. end timing

.. begin power

.. list-table:: Pins and power, from the Liberty of lustick/charlib in the same make test run
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - typ_1p00V_25C
     - slow_0p90V_125C
   * - A capacitance (fF)
     - 1.062
     - 1.052
     - 1.068
     - 1.057
   * - A_N capacitance (fF)
     - 1.149
     - 1.140
     - 1.155
     - 1.145
   * - CLK capacitance (fF)
     - 18.37
     - 17.83
     - 18.14
     - 17.11
   * - Cell leakage (pW)
     - 830
     - 2348
     - 407
     - 1653
   * - Energy of one cycle (fJ)
     - 73.2
     - 59.4
     - 50.5
     - 40.5

.. end power

.. begin plot

.. figure:: buf_evaluation.png
   :alt: lustick_dycml_buf_1 evaluation at typ_1p20V_25C

   One evaluation of A = 0 and the precharge after it, bench buf at typ_1p20V_25C in the signoff run of issue 28, written by doc/figures.py. The dotted line is 0.7 x VDD.

.. end plot
