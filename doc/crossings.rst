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

- detector_error, missed on the schematic: -5.77297 % (at least -5, at most 5) at ff_hot_low
- detector_error_4mhz, missed on the schematic: -7.38355 % (at least -5, at most 5) at ff_hot_low fdet=4000000.0 itune=11u
- detector_centre, missed on the schematic: -0.108999 (at least -0.1, at most 0.1) at ff_hot_low

ss_cold_high
------------

ref (pass):

::

   ref ss_cold_high: t_start_us=0.29241, t_start_pd_us=0.29241, t_start_ramp_us=0, ibias_ua=1.5159, t_bias_ok_us=0.056457, ok_ramp_fraction=0.96712, ok_vdda_v=1.0148, ok_fall_vdda_v=0.89935
   row reference_startup, met on the schematic: 0.292407 us (at most 3) at ss_cold_high
   row bias_ok_supply, met on the schematic: 1.01478 V (at least 0.95, at most 1.05) at ss_cold_high
   row bias_ok_release, met on the schematic: 0.899348 V (at least 0.8, at most 0.98) at ss_cold_high

tuneconv (pass):

::

   tuneconv ss_cold_high: ipd_bias=-5.0326e-11, ipd_conv=-5.5795e-11, ipd_shift=-3.1519e-11, ipd_shiftd=-1.8792e-12, ipd_out=5.9556e-12, iref_pd=-3.7831e-10, itune_high=1.121e-05, itune_over=1.2098e-05, itune_mid=1.4246e-06, itune_low=2.9807e-07, itune_zero=2.9472e-07, itq_mid=1.4246e-06, iri_mid=1.4395e-06, irq_mid=1.4395e-06, iconv_mid=-1.1584e-05, ibias_mid=-1.2443e-05, iref_mid=-1.357e-05, out_high=0.73926, itune_low_ua=0.29807, itune_mid_ua=1.4246, itune_high_ua=11.21, itune_over_ua=12.098, itune_ratio=1.0793, span=37.607, converter_low_pct=1.1258, output_spread_pct=1.0423, v_out_high=0.73925, t_settle_us=0.46088, idd_converter_ua=11.584, idd_bias_ua=12.443 and 8 more

integ (pass):

::

   integ ss_cold_high: itune_low_ua=0.29469, itune_mid_ua=0.5819, itune_full_ua=11.22, itune_over_ua=12.111, itune_ratio=1.0794, vds_margin_mv=79.289, gm_low_us=24.335, gm_mid_us=40.313, gm_full_us=227.23, gm_over_us=236.04, gm_span=9.3373
   row integrator_vds_margin, met on the schematic: 79.2891 mV (at least 50) at ss_cold_high
   row integrator_vds_margin_low_supply, met on the schematic: 70.4922 mV (at least 50) at ss_cold_high vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.07942 (at most 1.15) at ss_cold_high

detector (pass):

::

   detector ss_cold_high: i_base=8.3769e-10, i_high=-1.7594e-09, i_centre=3.2312e-10, sum_before=-0.32319, sum_cycle2=-0.35151, sum_after=-0.35432, vcm_mean=0.54689, vcmf_mean=0.55235, error_pct=1.6127, centre_gain=0.099066, fall_tracked_pct=90.959, follower_offset_mv=5.4581, sum_base=-0.32092, sum_high=-0.30413, detector_gain=1.6799, agc_gm_us=0.1546, agc_zero_kohm=692.79, agc_cap_pf=15.061
   row detector_error, met on the schematic: 1.61274 % (at least -5, at most 5) at ss_cold_high
   row detector_error_1mhz, met on the schematic: 2.97618 % (at least -5, at most 5) at ss_cold_high fdet=1000000.0 itune=1u
   row detector_error_4mhz, met on the schematic: 0.654853 % (at least -5, at most 5) at ss_cold_high fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 90.9594 % (at least 80) at ss_cold_high
   row detector_centre, met on the schematic: 0.0990662 (at least -0.1, at most 0.1) at ss_cold_high

pd (pass):

::

   pd ss_cold_high: ivdda=-8.4029e-10, ivdda_split=-8.3617e-10, ivdda_absent=-1.0111e-09, ipd_na=0.84029, ipd_split_na=0.83617, ipd_vddd_absent_na=1.0111
   row powerdown_current, met on the schematic: 0.840293 nA (at most 250) at ss_cold_high
   row powerdown_split_supplies, met on the schematic: 0.836174 nA (at most 250) at ss_cold_high
   row powerdown_vddd_absent, met on the schematic: 1.01114 nA (at most 250) at ss_cold_high

ff_hot_low
----------

ref (pass):

::

   ref ff_hot_low: t_start_us=0.31768, t_start_pd_us=0.31768, t_start_ramp_us=0, ibias_ua=2.4381, t_bias_ok_us=0.085192, ok_ramp_fraction=1.0056, ok_vdda_v=1.0181, ok_fall_vdda_v=0.90964
   row reference_startup, met on the schematic: 0.317676 us (at most 3) at ff_hot_low
   row bias_ok_supply, met on the schematic: 1.01806 V (at least 0.95, at most 1.05) at ff_hot_low
   row bias_ok_release, met on the schematic: 0.909641 V (at least 0.8, at most 0.98) at ff_hot_low

tuneconv (pass):

::

   tuneconv ff_hot_low: ipd_bias=-2.0667e-08, ipd_conv=-1.9938e-08, ipd_shift=-2.9577e-09, ipd_shiftd=-4.6189e-10, ipd_out=2.7172e-09, iref_pd=-2.1603e-08, itune_high=1.1203e-05, itune_over=1.1447e-05, itune_mid=7.4591e-06, itune_low=5.7286e-07, itune_zero=5.1193e-07, itq_mid=7.4591e-06, iri_mid=7.5258e-06, irq_mid=7.5258e-06, iconv_mid=-3.6496e-05, ibias_mid=-1.859e-05, iref_mid=-1.3736e-05, out_high=0.54601, itune_low_ua=0.57286, itune_mid_ua=7.4591, itune_high_ua=11.203, itune_over_ua=11.447, itune_ratio=1.0219, span=19.556, converter_low_pct=10.636, output_spread_pct=0.89472, v_out_high=0.54602, t_settle_us=0.44186, idd_converter_ua=36.496, idd_bias_ua=18.59 and 8 more

integ (pass):

::

   integ ff_hot_low: itune_low_ua=0.5666, itune_mid_ua=5.9373, itune_full_ua=11.219, itune_over_ua=11.464, itune_ratio=1.0219, vds_margin_mv=72.373, gm_low_us=28.401, gm_mid_us=118.65, gm_full_us=161.75, gm_over_us=163.37, gm_span=5.6952
   row integrator_vds_margin, met on the schematic: 72.373 mV (at least 50) at ff_hot_low
   row integrator_vds_margin_low_supply, met on the schematic: 72.373 mV (at least 50) at ff_hot_low vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.0219 (at most 1.15) at ff_hot_low

detector (exit 1):

::

   detector ff_hot_low: i_base=-3.4852e-09, i_high=-6.5038e-09, i_centre=-2.8272e-09, sum_before=0.021684, sum_cycle2=-0.0051501, sum_after=-0.0071185, vcm_mean=0.54751, vcmf_mean=0.54864, error_pct=-5.773, centre_gain=-0.109, fall_tracked_pct=93.166, follower_offset_mv=1.1366, sum_base=0.024258, sum_high=0.040106, detector_gain=1.5848, agc_gm_us=0.19047, agc_zero_kohm=539.26, agc_cap_pf=15.463
   row detector_error, missed on the schematic: -5.77297 % (at least -5, at most 5) at ff_hot_low
   row detector_error_1mhz, met on the schematic: -3.71755 % (at least -5, at most 5) at ff_hot_low fdet=1000000.0 itune=1u
   row detector_error_4mhz, missed on the schematic: -7.38355 % (at least -5, at most 5) at ff_hot_low fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 93.1658 % (at least 80) at ff_hot_low
   row detector_centre, missed on the schematic: -0.108999 (at least -0.1, at most 0.1) at ff_hot_low

pd (pass):

::

   pd ff_hot_low: ivdda=-1.5035e-07, ivdda_split=-1.5035e-07, ivdda_absent=-1.5168e-07, ipd_na=150.35, ipd_split_na=150.35, ipd_vddd_absent_na=151.68
   row powerdown_current, met on the schematic: 150.353 nA (at most 250) at ff_hot_low
   row powerdown_split_supplies, met on the schematic: 150.353 nA (at most 250) at ff_hot_low
   row powerdown_vddd_absent, met on the schematic: 151.683 nA (at most 250) at ff_hot_low

ss_passive_low
--------------

ref (pass):

::

   ref ss_passive_low: t_start_us=0.29245, t_start_pd_us=0.29245, t_start_ramp_us=0, ibias_ua=2.307, t_bias_ok_us=0.06111, ok_ramp_fraction=0.97917, ok_vdda_v=1.0167, ok_fall_vdda_v=0.90871
   row reference_startup, met on the schematic: 0.292448 us (at most 3) at ss_passive_low
   row bias_ok_supply, met on the schematic: 1.01668 V (at least 0.95, at most 1.05) at ss_passive_low
   row bias_ok_release, met on the schematic: 0.90871 V (at least 0.8, at most 0.98) at ss_passive_low

tuneconv (pass):

::

   tuneconv ss_passive_low: ipd_bias=-1.7749e-10, ipd_conv=-1.1129e-10, ipd_shift=-3.0051e-11, ipd_shiftd=-2.4764e-12, ipd_out=1.4909e-11, iref_pd=-6.4845e-10, itune_high=1.1579e-05, itune_over=1.2174e-05, itune_mid=3.0348e-06, itune_low=4.6189e-07, itune_zero=4.5828e-07, itq_mid=3.0348e-06, iri_mid=3.066e-06, irq_mid=3.066e-06, iconv_mid=-1.809e-05, ibias_mid=-1.8092e-05, iref_mid=-1.5565e-05, out_high=0.69189, itune_low_ua=0.46189, itune_mid_ua=3.0348, itune_high_ua=11.579, itune_over_ua=12.174, itune_ratio=1.0514, span=25.07, converter_low_pct=0.78004, output_spread_pct=1.0275, v_out_high=0.69189, t_settle_us=0.47609, idd_converter_ua=18.09, idd_bias_ua=18.092 and 8 more

integ (pass):

::

   integ ss_passive_low: itune_low_ua=0.45845, itune_mid_ua=1.6975, itune_full_ua=11.598, itune_over_ua=12.196, itune_ratio=1.0515, vds_margin_mv=51.494, gm_low_us=26.751, gm_mid_us=64.011, gm_full_us=181.07, gm_over_us=185.43, gm_span=6.7686
   row integrator_vds_margin, met on the schematic: 51.4942 mV (at least 50) at ss_passive_low
   row integrator_vds_margin_low_supply, met on the schematic: 50.3534 mV (at least 50) at ss_passive_low vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.05151 (at most 1.15) at ss_passive_low

detector (pass):

::

   detector ss_passive_low: i_base=-1.2224e-09, i_high=-4.0134e-09, i_centre=-1.2898e-09, sum_before=-0.23778, sum_cycle2=-0.26592, sum_after=-0.26752, vcm_mean=0.54637, vcmf_mean=0.55113, error_pct=-2.19, centre_gain=0.012077, fall_tracked_pct=94.622, follower_offset_mv=4.7598, sum_base=-0.23533, sum_high=-0.2191, detector_gain=1.6229, agc_gm_us=0.17197, agc_zero_kohm=457.32, agc_cap_pf=13.668
   row detector_error, met on the schematic: -2.19001 % (at least -5, at most 5) at ss_passive_low
   row detector_error_1mhz, met on the schematic: -0.00460227 % (at least -5, at most 5) at ss_passive_low fdet=1000000.0 itune=1u
   row detector_error_4mhz, met on the schematic: -3.65976 % (at least -5, at most 5) at ss_passive_low fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 94.6224 % (at least 80) at ss_passive_low
   row detector_centre, met on the schematic: 0.0120774 (at least -0.1, at most 0.1) at ss_passive_low

pd (pass):

::

   pd ss_passive_low: ivdda=-1.2656e-09, ivdda_split=-1.2605e-09, ivdda_absent=-1.4191e-09, ipd_na=1.2656, ipd_split_na=1.2605, ipd_vddd_absent_na=1.4191
   row powerdown_current, met on the schematic: 1.26559 nA (at most 250) at ss_passive_low
   row powerdown_split_supplies, met on the schematic: 1.26052 nA (at most 250) at ss_passive_low
   row powerdown_vddd_absent, met on the schematic: 1.41907 nA (at most 250) at ss_passive_low

ff_passive_high
---------------

ref (pass):

::

   ref ff_passive_high: t_start_us=0.32332, t_start_pd_us=0.32332, t_start_ramp_us=0, ibias_ua=1.7149, t_bias_ok_us=0.099123, ok_ramp_fraction=0.99544, ok_vdda_v=1.0165, ok_fall_vdda_v=0.90281
   row reference_startup, met on the schematic: 0.323316 us (at most 3) at ff_passive_high
   row bias_ok_supply, met on the schematic: 1.01649 V (at least 0.95, at most 1.05) at ff_passive_high
   row bias_ok_release, met on the schematic: 0.902814 V (at least 0.8, at most 0.98) at ff_passive_high

tuneconv (pass):

::

   tuneconv ff_passive_high: ipd_bias=-2.8519e-09, ipd_conv=-2.3565e-09, ipd_shift=-5.8208e-10, ipd_shiftd=-5.4263e-11, ipd_out=3.0099e-10, iref_pd=-1.0062e-08, itune_high=1.0824e-05, itune_over=1.129e-05, itune_mid=6.1122e-06, itune_low=3.7127e-07, itune_zero=3.5641e-07, itq_mid=6.1122e-06, iri_mid=6.1748e-06, irq_mid=6.1748e-06, iconv_mid=-3.0925e-05, ibias_mid=-1.3496e-05, iref_mid=-1.2196e-05, out_high=0.5943, itune_low_ua=0.37127, itune_mid_ua=6.1122, itune_high_ua=10.824, itune_over_ua=11.29, itune_ratio=1.043, span=29.154, converter_low_pct=4.0038, output_spread_pct=1.0233, v_out_high=0.5943, t_settle_us=0.41963, idd_converter_ua=30.925, idd_bias_ua=13.496 and 8 more

integ (pass):

::

   integ ff_passive_high: itune_low_ua=0.3624, itune_mid_ua=4.4808, itune_full_ua=10.835, itune_over_ua=11.301, itune_ratio=1.043, vds_margin_mv=126.95, gm_low_us=24.646, gm_mid_us=124.98, gm_full_us=196.27, gm_over_us=200.29, gm_span=7.9635
   row integrator_vds_margin, met on the schematic: 126.949 mV (at least 50) at ff_passive_high
   row integrator_vds_margin_low_supply, met on the schematic: 81.7926 mV (at least 50) at ff_passive_high vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.04304 (at most 1.15) at ff_passive_high

detector (pass):

::

   detector ff_passive_high: i_base=-7.1421e-10, i_high=-3.2658e-09, i_centre=-9.3911e-10, sum_before=-0.061751, sum_cycle2=-0.088777, sum_after=-0.091961, vcm_mean=0.54778, vcmf_mean=0.55101, error_pct=-1.3995, centre_gain=0.044071, fall_tracked_pct=89.462, follower_offset_mv=3.237, sum_base=-0.059401, sum_high=-0.042994, detector_gain=1.6407, agc_gm_us=0.15552, agc_zero_kohm=745.51, agc_cap_pf=16.689
   row detector_error, met on the schematic: -1.39954 % (at least -5, at most 5) at ff_passive_high
   row detector_error_1mhz, met on the schematic: 0.0400722 % (at least -5, at most 5) at ff_passive_high fdet=1000000.0 itune=1u
   row detector_error_4mhz, met on the schematic: -2.73425 % (at least -5, at most 5) at ff_passive_high fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 89.4617 % (at least 80) at ff_passive_high
   row detector_centre, met on the schematic: 0.0440706 (at least -0.1, at most 0.1) at ff_passive_high

pd (pass):

::

   pd ff_passive_high: ivdda=-2.2477e-08, ivdda_split=-2.2498e-08, ivdda_absent=-2.3509e-08, ipd_na=22.477, ipd_split_na=22.498, ipd_vddd_absent_na=23.509
   row powerdown_current, met on the schematic: 22.477 nA (at most 250) at ff_passive_high
   row powerdown_split_supplies, met on the schematic: 22.4981 nA (at most 250) at ff_passive_high
   row powerdown_vddd_absent, met on the schematic: 23.5094 nA (at most 250) at ff_passive_high
