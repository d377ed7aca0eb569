Crossings
=========

Written by crossings/run.sh (make crossings) from the schematic. Each block's shortest bench ran once at each crossing of the specification's ranges, as defined in crossings/crossings.toml, with no mismatch. The lines below are the figures and row verdicts that signoff sim printed, failures included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ss_cold_high
     - ss, 1.32 V, -40 C, res and cap typical
   * - ff_hot_low
     - ff, 1.08 V, 85 C, res and cap typical
   * - ss_passive_low
     - ss, 1.2 V, 27 C, res and cap at their low ends (bcs)
   * - ff_passive_high
     - ff, 1.2 V, 27 C, res and cap at their high ends (wcs)

Rows missed
-----------

- detector_error, missed on the schematic: -5.82061 % (at least -5, at most 5) at ff_hot_low
- detector_error_4mhz, missed on the schematic: -7.43167 % (at least -5, at most 5) at ff_hot_low fdet=4000000.0 itune=11u
- detector_centre, missed on the schematic: -0.109139 (at least -0.1, at most 0.1) at ff_hot_low
- integrator_vds_margin, missed on the schematic: 37.6574 mV (at least 50) at ss_passive_low
- integrator_vds_margin_low_supply, missed on the schematic: 42.6009 mV (at least 50) at ss_passive_low vdd=1.08
- bias_ok_supply, missed on the schematic: 0.940502 V (at least 0.95, at most 1.05) at ff_hot_low
- bias_ok_supply, missed on the schematic: 0.848465 V (at least 0.95, at most 1.05) at ff_passive_high
- bias_ok_supply, missed on the schematic: 1.13625 V (at least 0.95, at most 1.05) at ss_passive_low

ss_cold_high
------------

ref (pass):

::

   ref ss_cold_high: t_start_us=0.31765, t_start_pd_us=0.31765, t_start_ramp_us=0, ibias_ua=1.5159, t_bias_ok_us=0.039382, ok_ramp_fraction=0.95945, ok_vdda_v=1.0481
   row reference_startup, met on the schematic: 0.31765 us (at most 3) at ss_cold_high
   row bias_ok_supply, met on the schematic: 1.04808 V (at least 0.95, at most 1.05) at ss_cold_high

tuneconv (pass):

::

   tuneconv ss_cold_high: ipd_bias=-1.4536e-11, ipd_conv=-5.5792e-11, ipd_shift=-3.1226e-11, ipd_shiftd=-1.8789e-12, ipd_out=5.9556e-12, iref_pd=-2.4253e-13, itune_high=1.122e-05, itune_over=1.2112e-05, itune_mid=1.4204e-06, itune_low=2.9807e-07, itune_zero=2.9472e-07, itq_mid=1.4204e-06, iri_mid=1.4352e-06, irq_mid=1.4352e-06, iconv_mid=-1.1572e-05, ibias_mid=-1.1179e-05, iref_mid=-1.2677e-05, out_high=0.7393, itune_low_ua=0.29807, itune_mid_ua=1.4204, itune_high_ua=11.22, itune_over_ua=12.111, itune_ratio=1.0794, span=37.643, converter_low_pct=1.1261, output_spread_pct=1.0411, v_out_high=0.7393, t_settle_us=0.45977, idd_converter_ua=11.572, idd_bias_ua=11.179 and 8 more

integ (pass):

::

   integ ss_cold_high: itune_low_ua=0.29469, itune_mid_ua=0.5819, itune_full_ua=11.22, itune_over_ua=12.111, itune_ratio=1.0794, vds_margin_mv=65.151, gm_low_us=24.293, gm_mid_us=40.249, gm_full_us=226.76, gm_over_us=235.54, gm_span=9.3345
   row integrator_vds_margin, met on the schematic: 65.1512 mV (at least 50) at ss_cold_high
   row integrator_vds_margin_low_supply, met on the schematic: 73.1764 mV (at least 50) at ss_cold_high vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.07942 (at most 1.15) at ss_cold_high

detector (pass):

::

   detector ss_cold_high: i_base=8.1529e-10, i_high=-1.7823e-09, i_centre=3.0489e-10, sum_before=-0.32316, sum_cycle2=-0.35148, sum_after=-0.3543, vcm_mean=0.54694, vcmf_mean=0.55124, error_pct=1.5694, centre_gain=0.098246, fall_tracked_pct=90.959, follower_offset_mv=4.302
   row detector_error, met on the schematic: 1.56935 % (at least -5, at most 5) at ss_cold_high
   row detector_error_1mhz, met on the schematic: 2.93294 % (at least -5, at most 5) at ss_cold_high fdet=1000000.0 itune=1u
   row detector_error_4mhz, met on the schematic: 0.610303 % (at least -5, at most 5) at ss_cold_high fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 90.9594 % (at least 80) at ss_cold_high
   row detector_centre, met on the schematic: 0.098246 (at least -0.1, at most 0.1) at ss_cold_high

pd (pass):

::

   pd ss_cold_high: ivdda=-8.0418e-10, ivdda_split=-8.0007e-10, ivdda_absent=-9.7509e-10, ipd_na=0.80419, ipd_split_na=0.80007, ipd_vddd_absent_na=0.97509
   row powerdown_current, met on the schematic: 0.804185 nA (at most 250) at ss_cold_high
   row powerdown_split_supplies, met on the schematic: 0.800072 nA (at most 250) at ss_cold_high
   row powerdown_vddd_absent, met on the schematic: 0.975091 nA (at most 250) at ss_cold_high

ff_hot_low
----------

ref (exit 1):

::

   ref ff_hot_low: t_start_us=0.356, t_start_pd_us=0.356, t_start_ramp_us=0, ibias_ua=2.4381, t_bias_ok_us=0.056727, ok_ramp_fraction=0.97852, ok_vdda_v=0.9405
   row reference_startup, met on the schematic: 0.356004 us (at most 3) at ff_hot_low
   row bias_ok_supply, missed on the schematic: 0.940502 V (at least 0.95, at most 1.05) at ff_hot_low

tuneconv (pass):

::

   tuneconv ff_hot_low: ipd_bias=-6.8339e-09, ipd_conv=-1.9938e-08, ipd_shift=-2.9515e-09, ipd_shiftd=-4.6189e-10, ipd_out=2.7172e-09, iref_pd=-6.3601e-09, itune_high=1.1219e-05, itune_over=1.1464e-05, itune_mid=7.4554e-06, itune_low=5.7252e-07, itune_zero=5.1192e-07, itq_mid=7.4554e-06, iri_mid=7.5221e-06, irq_mid=7.5221e-06, iconv_mid=-3.6488e-05, ibias_mid=-1.7109e-05, iref_mid=-1.2547e-05, out_high=0.5461, itune_low_ua=0.57252, itune_mid_ua=7.4554, itune_high_ua=11.219, itune_over_ua=11.464, itune_ratio=1.0219, span=19.595, converter_low_pct=10.585, output_spread_pct=0.89463, v_out_high=0.5461, t_settle_us=0.4368, idd_converter_ua=36.488, idd_bias_ua=17.109 and 8 more

integ (pass):

::

   integ ff_hot_low: itune_low_ua=0.5666, itune_mid_ua=5.9373, itune_full_ua=11.219, itune_over_ua=11.464, itune_ratio=1.0219, vds_margin_mv=87.435, gm_low_us=28.37, gm_mid_us=118.54, gm_full_us=161.6, gm_over_us=163.22, gm_span=5.6961
   row integrator_vds_margin, met on the schematic: 87.4348 mV (at least 50) at ff_hot_low
   row integrator_vds_margin_low_supply, met on the schematic: 87.4348 mV (at least 50) at ff_hot_low vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.0219 (at most 1.15) at ff_hot_low

detector (exit 1):

::

   detector ff_hot_low: i_base=-3.5136e-09, i_high=-6.5319e-09, i_centre=-2.8548e-09, sum_before=0.021714, sum_cycle2=-0.0051236, sum_after=-0.0070923, vcm_mean=0.54757, vcmf_mean=0.54723, error_pct=-5.8206, centre_gain=-0.10914, fall_tracked_pct=93.166, follower_offset_mv=-0.3474
   row detector_error, missed on the schematic: -5.82061 % (at least -5, at most 5) at ff_hot_low
   row detector_error_1mhz, met on the schematic: -3.7648 % (at least -5, at most 5) at ff_hot_low fdet=1000000.0 itune=1u
   row detector_error_4mhz, missed on the schematic: -7.43167 % (at least -5, at most 5) at ff_hot_low fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 93.1657 % (at least 80) at ff_hot_low
   row detector_centre, missed on the schematic: -0.109139 (at least -0.1, at most 0.1) at ff_hot_low

pd (pass):

::

   pd ff_hot_low: ivdda=-1.3651e-07, ivdda_split=-1.3651e-07, ivdda_absent=-1.3784e-07, ipd_na=136.51, ipd_split_na=136.51, ipd_vddd_absent_na=137.84
   row powerdown_current, met on the schematic: 136.514 nA (at most 250) at ff_hot_low
   row powerdown_split_supplies, met on the schematic: 136.514 nA (at most 250) at ff_hot_low
   row powerdown_vddd_absent, met on the schematic: 137.844 nA (at most 250) at ff_hot_low

ss_passive_low
--------------

ref (exit 1):

::

   ref ss_passive_low: t_start_us=0.35251, t_start_pd_us=0.35251, t_start_ramp_us=0, ibias_ua=2.307, t_bias_ok_us=0.057478, ok_ramp_fraction=0.99327, ok_vdda_v=1.1362
   row reference_startup, met on the schematic: 0.352512 us (at most 3) at ss_passive_low
   row bias_ok_supply, missed on the schematic: 1.13625 V (at least 0.95, at most 1.05) at ss_passive_low

tuneconv (pass):

::

   tuneconv ss_passive_low: ipd_bias=-2.3877e-11, ipd_conv=-1.115e-10, ipd_shift=-2.9631e-11, ipd_shiftd=-2.4761e-12, ipd_out=1.4909e-11, iref_pd=-4.6491e-12, itune_high=1.1599e-05, itune_over=1.2196e-05, itune_mid=3.0268e-06, itune_low=4.6188e-07, itune_zero=4.5828e-07, itq_mid=3.0268e-06, iri_mid=3.0579e-06, irq_mid=3.0579e-06, iconv_mid=-1.8066e-05, ibias_mid=-1.6355e-05, iref_mid=-1.4186e-05, out_high=0.69198, itune_low_ua=0.46188, itune_mid_ua=3.0268, itune_high_ua=11.598, itune_over_ua=12.196, itune_ratio=1.0515, span=25.111, converter_low_pct=0.77959, output_spread_pct=1.0267, v_out_high=0.69198, t_settle_us=0.47457, idd_converter_ua=18.066, idd_bias_ua=16.355 and 8 more

integ (exit 1):

::

   integ ss_passive_low: itune_low_ua=0.45845, itune_mid_ua=1.6975, itune_full_ua=11.598, itune_over_ua=12.196, itune_ratio=1.0515, vds_margin_mv=37.657, gm_low_us=26.718, gm_mid_us=63.924, gm_full_us=180.72, gm_over_us=185.06, gm_span=6.7642
   row integrator_vds_margin, missed on the schematic: 37.6574 mV (at least 50) at ss_passive_low
   row integrator_vds_margin_low_supply, missed on the schematic: 42.6009 mV (at least 50) at ss_passive_low vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.05151 (at most 1.15) at ss_passive_low

detector (pass):

::

   detector ss_passive_low: i_base=-1.2506e-09, i_high=-4.0414e-09, i_centre=-1.3161e-09, sum_before=-0.23774, sum_cycle2=-0.26589, sum_after=-0.26749, vcm_mean=0.54645, vcmf_mean=0.5496, error_pct=-2.2406, centre_gain=0.01174, fall_tracked_pct=94.622, follower_offset_mv=3.151
   row detector_error, met on the schematic: -2.24061 % (at least -5, at most 5) at ss_passive_low
   row detector_error_1mhz, met on the schematic: -0.0548589 % (at least -5, at most 5) at ss_passive_low fdet=1000000.0 itune=1u
   row detector_error_4mhz, met on the schematic: -3.71122 % (at least -5, at most 5) at ss_passive_low fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 94.6223 % (at least 80) at ss_passive_low
   row detector_centre, met on the schematic: 0.0117404 (at least -0.1, at most 0.1) at ss_passive_low

pd (pass):

::

   pd ss_passive_low: ivdda=-1.1115e-09, ivdda_split=-1.1064e-09, ivdda_absent=-1.2649e-09, ipd_na=1.1115, ipd_split_na=1.1064, ipd_vddd_absent_na=1.2649
   row powerdown_current, met on the schematic: 1.1115 nA (at most 250) at ss_passive_low
   row powerdown_split_supplies, met on the schematic: 1.10643 nA (at most 250) at ss_passive_low
   row powerdown_vddd_absent, met on the schematic: 1.26493 nA (at most 250) at ss_passive_low

ff_passive_high
---------------

ref (exit 1):

::

   ref ff_passive_high: t_start_us=0.34413, t_start_pd_us=0.34413, t_start_ramp_us=0, ibias_ua=1.7149, t_bias_ok_us=0.043546, ok_ramp_fraction=0.9449, ok_vdda_v=0.84847
   row reference_startup, met on the schematic: 0.344133 us (at most 3) at ff_passive_high
   row bias_ok_supply, missed on the schematic: 0.848465 V (at least 0.95, at most 1.05) at ff_passive_high

tuneconv (pass):

::

   tuneconv ff_passive_high: ipd_bias=-8.5627e-10, ipd_conv=-2.3567e-09, ipd_shift=-5.7694e-10, ipd_shiftd=-5.4264e-11, ipd_out=3.0099e-10, iref_pd=-6.7278e-10, itune_high=1.0835e-05, itune_over=1.1301e-05, itune_mid=6.1082e-06, itune_low=3.7124e-07, itune_zero=3.5641e-07, itq_mid=6.1082e-06, iri_mid=6.1707e-06, irq_mid=6.1707e-06, iconv_mid=-3.0912e-05, ibias_mid=-1.2331e-05, iref_mid=-1.1361e-05, out_high=0.59435, itune_low_ua=0.37124, itune_mid_ua=6.1082, itune_high_ua=10.835, itune_over_ua=11.301, itune_ratio=1.043, span=29.186, converter_low_pct=3.9957, output_spread_pct=1.0232, v_out_high=0.59435, t_settle_us=0.41888, idd_converter_ua=30.912, idd_bias_ua=12.331 and 8 more

integ (pass):

::

   integ ff_passive_high: itune_low_ua=0.3624, itune_mid_ua=4.4808, itune_full_ua=10.835, itune_over_ua=11.301, itune_ratio=1.043, vds_margin_mv=113.19, gm_low_us=24.614, gm_mid_us=124.82, gm_full_us=196.03, gm_over_us=200.05, gm_span=7.964
   row integrator_vds_margin, met on the schematic: 113.192 mV (at least 50) at ff_passive_high
   row integrator_vds_margin_low_supply, met on the schematic: 96.9096 mV (at least 50) at ff_passive_high vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.04304 (at most 1.15) at ff_passive_high

detector (pass):

::

   detector ff_passive_high: i_base=-7.3423e-10, i_high=-3.2858e-09, i_centre=-9.5724e-10, sum_before=-0.061728, sum_cycle2=-0.088757, sum_after=-0.091941, vcm_mean=0.54782, vcmf_mean=0.54993, error_pct=-1.4387, centre_gain=0.0437, fall_tracked_pct=89.462, follower_offset_mv=2.1031
   row detector_error, met on the schematic: -1.43875 % (at least -5, at most 5) at ff_passive_high
   row detector_error_1mhz, met on the schematic: 0.00108125 % (at least -5, at most 5) at ff_passive_high fdet=1000000.0 itune=1u
   row detector_error_4mhz, met on the schematic: -2.77419 % (at least -5, at most 5) at ff_passive_high fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 89.4616 % (at least 80) at ff_passive_high
   row detector_centre, met on the schematic: 0.0436999 (at least -0.1, at most 0.1) at ff_passive_high

pd (pass):

::

   pd ff_passive_high: ivdda=-2.0476e-08, ivdda_split=-2.0497e-08, ivdda_absent=-2.1509e-08, ipd_na=20.476, ipd_split_na=20.497, ipd_vddd_absent_na=21.509
   row powerdown_current, met on the schematic: 20.4763 nA (at most 250) at ff_passive_high
   row powerdown_split_supplies, met on the schematic: 20.4974 nA (at most 250) at ff_passive_high
   row powerdown_vddd_absent, met on the schematic: 21.5086 nA (at most 250) at ff_passive_high
