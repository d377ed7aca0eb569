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

- integrator_vds_margin, missed on the schematic: 36.0521 mV (at least 50) at ss_passive_low
- integrator_vds_margin_low_supply, missed on the schematic: 41.5786 mV (at least 50) at ss_passive_low vdd=1.08
- powerdown_current, not measured: 1 of 1 runs gave no value: at ss_passive_low, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/crossings.sim.pd/spec/pd/ss_passive_low/run.log
- powerdown_split_supplies, not measured: 1 of 1 runs gave no value: at ss_passive_low, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/crossings.sim.pd/spec/pd/ss_passive_low/run.log
- powerdown_vddd_absent, not measured: 1 of 1 runs gave no value: at ss_passive_low, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/crossings.sim.pd/spec/pd/ss_passive_low/run.log

ss_cold_high
------------

ref (pass):

::

   ref ss_cold_high: t_start_us=0.29166, t_start_pd_us=0.29166, t_start_ramp_us=0, ibias_ua=1.5159, t_bias_ok_us=0.056413, ok_ramp_fraction=0.96712, ok_vdda_v=1.0148, ok_fall_vdda_v=0.89935
   row reference_startup, met on the schematic: 0.291664 us (at most 3) at ss_cold_high
   row bias_ok_supply, met on the schematic: 1.01478 V (at least 0.95, at most 1.05) at ss_cold_high
   row bias_ok_release, met on the schematic: 0.899348 V (at least 0.8, at most 0.98) at ss_cold_high

tuneconv (pass):

::

   tuneconv ss_cold_high: ipd_bias=-5.0334e-11, ipd_conv=-7.5268e-11, ipd_shift=-4.7966e-11, ipd_shiftd=-1.8792e-12, ipd_out=5.9556e-12, iref_pd=-3.7831e-10, itune_high=1.0062e-05, itune_over=1.0772e-05, itune_mid=1.7167e-06, itune_low=3.0454e-07, itune_zero=3.0444e-07, itq_mid=1.7167e-06, iri_mid=1.736e-06, irq_mid=1.736e-06, iconv_mid=-1.2757e-05, ibias_mid=-1.2442e-05, iref_mid=-1.3843e-05, out_high=0.73429, ilow_release=3.0445e-07, ilow_settled=3.0445e-07, itune_low_ua=0.30454, itune_mid_ua=1.7167, itune_high_ua=10.062, itune_over_ua=10.773, itune_ratio=1.0706, span=33.04, converter_low_pct=0.030702, output_spread_pct=1.1233, v_out_high=0.7343, t_settle_us=0.28794 and 12 more
   row tuning_current_at_release, met on the schematic: 0.00039416 % (at least -10, at most 10) at ss_cold_high

integ (pass):

::

   integ ss_cold_high: itune_low_ua=0.30445, itune_mid_ua=0.71774, itune_full_ua=10.065, itune_over_ua=10.776, itune_ratio=1.0707, vds_margin_mv=83.134, gm_low_us=23.892, gm_mid_us=44.808, gm_full_us=208.51, gm_over_us=215.91, gm_span=8.7271
   row integrator_vds_margin, met on the schematic: 83.1339 mV (at least 50) at ss_cold_high
   row integrator_vds_margin_low_supply, met on the schematic: 73.7395 mV (at least 50) at ss_cold_high vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.07065 (at most 1.15) at ss_cold_high

detector (pass):

::

   detector ss_cold_high: i_base=3.5367e-10, i_high=-5.1273e-09, i_centre=-3.7572e-10, sum_before=-0.32309, sum_cycle2=-0.35141, sum_after=-0.35423, vcm_mean=0.54667, vcmf_mean=0.55215, error_pct=0.32264, centre_gain=0.066539, fall_tracked_pct=90.94, follower_offset_mv=5.477, sum_base=-0.32083, sum_high=-0.30403, detector_gain=1.6802, agc_gm_us=0.32622, agc_zero_kohm=519.93, agc_cap_pf=15.041
   row detector_error, met on the schematic: 0.322637 % (at least -5, at most 5) at ss_cold_high
   row detector_error_1mhz, met on the schematic: 1.30276 % (at least -5, at most 5) at ss_cold_high fdet=1000000.0 itune=1u
   row detector_error_4mhz, met on the schematic: 0.719637 % (at least -5, at most 5) at ss_cold_high fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 90.9401 % (at least 80) at ss_cold_high
   row detector_centre, met on the schematic: 0.0665388 (at least -0.1, at most 0.1) at ss_cold_high

pd (pass):

::

   pd ss_cold_high: ivdda=-8.5898e-10, ivdda_split=-8.5481e-10, ivdda_absent=-1.0296e-09, ipd_na=0.85898, ipd_split_na=0.85481, ipd_vddd_absent_na=1.0296
   row powerdown_current, met on the schematic: 0.858978 nA (at most 250) at ss_cold_high
   row powerdown_split_supplies, met on the schematic: 0.854811 nA (at most 250) at ss_cold_high
   row powerdown_vddd_absent, met on the schematic: 1.02961 nA (at most 250) at ss_cold_high

ff_hot_low
----------

ref (pass):

::

   ref ff_hot_low: t_start_us=0.31768, t_start_pd_us=0.31768, t_start_ramp_us=0, ibias_ua=2.4381, t_bias_ok_us=0.085195, ok_ramp_fraction=1.0056, ok_vdda_v=1.0181, ok_fall_vdda_v=0.90964
   row reference_startup, met on the schematic: 0.317681 us (at most 3) at ff_hot_low
   row bias_ok_supply, met on the schematic: 1.01806 V (at least 0.95, at most 1.05) at ff_hot_low
   row bias_ok_release, met on the schematic: 0.909641 V (at least 0.8, at most 0.98) at ff_hot_low

tuneconv (pass):

::

   tuneconv ff_hot_low: ipd_bias=-2.0667e-08, ipd_conv=-2.3533e-08, ipd_shift=-3.0897e-09, ipd_shiftd=-4.6189e-10, ipd_out=2.7173e-09, iref_pd=-2.1603e-08, itune_high=1.2115e-05, itune_over=1.2367e-05, itune_mid=7.6346e-06, itune_low=5.7449e-07, itune_zero=5.1786e-07, itq_mid=7.6346e-06, iri_mid=7.7032e-06, irq_mid=7.7032e-06, iconv_mid=-3.9604e-05, ibias_mid=-1.859e-05, iref_mid=-1.3749e-05, out_high=0.5508, ilow_release=5.7438e-07, ilow_settled=5.7438e-07, itune_low_ua=0.57449, itune_mid_ua=7.6346, itune_high_ua=12.115, itune_over_ua=12.367, itune_ratio=1.0208, span=21.088, converter_low_pct=9.8586, output_spread_pct=0.89806, v_out_high=0.5508, t_settle_us=0.39442 and 12 more
   row tuning_current_at_release, met on the schematic: 8.70508e-05 % (at least -10, at most 10) at ff_hot_low

integ (pass):

::

   integ ff_hot_low: itune_low_ua=0.57406, itune_mid_ua=6.0445, itune_full_ua=12.119, itune_over_ua=12.372, itune_ratio=1.0208, vds_margin_mv=70.85, gm_low_us=27.555, gm_mid_us=116.52, gm_full_us=164.28, gm_over_us=165.88, gm_span=5.9619
   row integrator_vds_margin, met on the schematic: 70.8501 mV (at least 50) at ff_hot_low
   row integrator_vds_margin_low_supply, met on the schematic: 70.8501 mV (at least 50) at ff_hot_low vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.02083 (at most 1.15) at ff_hot_low

detector (pass):

::

   detector ff_hot_low: i_base=-6.6543e-10, i_high=-5.9856e-09, i_centre=-9.0031e-10, sum_before=0.021775, sum_cycle2=-0.005056, sum_after=-0.0070328, vcm_mean=0.54731, vcmf_mean=0.54847, error_pct=-0.62538, centre_gain=0.022074, fall_tracked_pct=93.138, follower_offset_mv=1.1586, sum_base=0.024351, sum_high=0.040202, detector_gain=1.5851, agc_gm_us=0.33564, agc_zero_kohm=391.24, agc_cap_pf=15.055
   row detector_error, met on the schematic: -0.62538 % (at least -5, at most 5) at ff_hot_low
   row detector_error_1mhz, met on the schematic: 1.00717 % (at least -5, at most 5) at ff_hot_low fdet=1000000.0 itune=1u
   row detector_error_4mhz, met on the schematic: -0.842381 % (at least -5, at most 5) at ff_hot_low fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 93.1384 % (at least 80) at ff_hot_low
   row detector_centre, met on the schematic: 0.0220741 (at least -0.1, at most 0.1) at ff_hot_low

pd (pass):

::

   pd ff_hot_low: ivdda=-1.5426e-07, ivdda_split=-1.5426e-07, ivdda_absent=-1.5559e-07, ipd_na=154.26, ipd_split_na=154.26, ipd_vddd_absent_na=155.59
   row powerdown_current, met on the schematic: 154.261 nA (at most 250) at ff_hot_low
   row powerdown_split_supplies, met on the schematic: 154.261 nA (at most 250) at ff_hot_low
   row powerdown_vddd_absent, met on the schematic: 155.594 nA (at most 250) at ff_hot_low

ss_passive_low
--------------

ref (pass):

::

   ref ss_passive_low: t_start_us=0.29616, t_start_pd_us=0.29616, t_start_ramp_us=0, ibias_ua=2.307, t_bias_ok_us=0.060968, ok_ramp_fraction=0.97917, ok_vdda_v=1.0167, ok_fall_vdda_v=0.90871
   row reference_startup, met on the schematic: 0.296157 us (at most 3) at ss_passive_low
   row bias_ok_supply, met on the schematic: 1.01668 V (at least 0.95, at most 1.05) at ss_passive_low
   row bias_ok_release, met on the schematic: 0.90871 V (at least 0.8, at most 0.98) at ss_passive_low

tuneconv (pass):

::

   tuneconv ss_passive_low: ipd_bias=-1.7749e-10, ipd_conv=-1.4327e-10, ipd_shift=-4.3305e-11, ipd_shiftd=-2.4764e-12, ipd_out=1.4909e-11, iref_pd=-6.4845e-10, itune_high=1.2169e-05, itune_over=1.277e-05, itune_mid=3.3156e-06, itune_low=4.6796e-07, itune_zero=4.6766e-07, itq_mid=3.3156e-06, iri_mid=3.3506e-06, irq_mid=3.3506e-06, iconv_mid=-2.046e-05, ibias_mid=-1.8092e-05, iref_mid=-1.5763e-05, out_high=0.69462, ilow_release=4.679e-07, ilow_settled=4.679e-07, itune_low_ua=0.46796, itune_mid_ua=3.3156, itune_high_ua=12.169, itune_over_ua=12.77, itune_ratio=1.0494, span=26.003, converter_low_pct=0.064236, output_spread_pct=1.0552, v_out_high=0.69463, t_settle_us=0.33078 and 12 more
   row tuning_current_at_release, met on the schematic: 6.41161e-05 % (at least -10, at most 10) at ss_passive_low

integ (exit 1):

::

   integ ss_passive_low: itune_low_ua=0.4679, itune_mid_ua=1.9003, itune_full_ua=12.173, itune_over_ua=12.777, itune_ratio=1.0495, vds_margin_mv=36.052, gm_low_us=26.077, gm_mid_us=66.176, gm_full_us=181.02, gm_over_us=185.3, gm_span=6.9416
   row integrator_vds_margin, missed on the schematic: 36.0521 mV (at least 50) at ss_passive_low
   row integrator_vds_margin_low_supply, missed on the schematic: 41.5786 mV (at least 50) at ss_passive_low vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.04954 (at most 1.15) at ss_passive_low

detector (pass):

::

   detector ss_passive_low: i_base=1.2196e-09, i_high=-4.6132e-09, i_centre=6.7538e-10, sum_before=-0.23767, sum_cycle2=-0.26582, sum_after=-0.26742, vcm_mean=0.54615, vcmf_mean=0.55093, error_pct=1.0455, centre_gain=0.046654, fall_tracked_pct=94.61, follower_offset_mv=4.7866, sum_base=-0.23522, sum_high=-0.21899, detector_gain=1.6234, agc_gm_us=0.3593, agc_zero_kohm=336.01, agc_cap_pf=13.545
   row detector_error, met on the schematic: 1.04549 % (at least -5, at most 5) at ss_passive_low
   row detector_error_1mhz, met on the schematic: 2.75521 % (at least -5, at most 5) at ss_passive_low fdet=1000000.0 itune=1u
   row detector_error_4mhz, met on the schematic: 1.02553 % (at least -5, at most 5) at ss_passive_low fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 94.6101 % (at least 80) at ss_passive_low
   row detector_centre, met on the schematic: 0.0466537 (at least -0.1, at most 0.1) at ss_passive_low

pd (exit 1):

::

   pd ss_passive_low: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/crossings.sim.pd/spec/pd/ss_passive_low/run.log
   row powerdown_current, not measured: 1 of 1 runs gave no value: at ss_passive_low, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/crossings.sim.pd/spec/pd/ss_passive_low/run.log
   row powerdown_split_supplies, not measured: 1 of 1 runs gave no value: at ss_passive_low, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/crossings.sim.pd/spec/pd/ss_passive_low/run.log
   row powerdown_vddd_absent, not measured: 1 of 1 runs gave no value: at ss_passive_low, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/crossings.sim.pd/spec/pd/ss_passive_low/run.log

ff_passive_high
---------------

ref (pass):

::

   ref ff_passive_high: t_start_us=0.32445, t_start_pd_us=0.32445, t_start_ramp_us=0, ibias_ua=1.7149, t_bias_ok_us=0.099019, ok_ramp_fraction=0.99544, ok_vdda_v=1.0165, ok_fall_vdda_v=0.90281
   row reference_startup, met on the schematic: 0.324452 us (at most 3) at ff_passive_high
   row bias_ok_supply, met on the schematic: 1.01649 V (at least 0.95, at most 1.05) at ff_passive_high
   row bias_ok_release, met on the schematic: 0.902814 V (at least 0.8, at most 0.98) at ff_passive_high

tuneconv (pass):

::

   tuneconv ff_passive_high: ipd_bias=-2.8519e-09, ipd_conv=-3.083e-09, ipd_shift=-7.6262e-10, ipd_shiftd=-5.4263e-11, ipd_out=3.0099e-10, iref_pd=-1.0062e-08, itune_high=1.0283e-05, itune_over=1.0689e-05, itune_mid=6.1394e-06, itune_low=3.6889e-07, itune_zero=3.6158e-07, itq_mid=6.1394e-06, iri_mid=6.2023e-06, irq_mid=6.2023e-06, iconv_mid=-3.2386e-05, ibias_mid=-1.3496e-05, iref_mid=-1.2277e-05, out_high=0.59164, ilow_release=3.6857e-07, ilow_settled=3.6856e-07, itune_low_ua=0.36889, itune_mid_ua=6.1394, itune_high_ua=10.283, itune_over_ua=10.689, itune_ratio=1.0395, span=27.875, converter_low_pct=1.9818, output_spread_pct=1.024, v_out_high=0.59164, t_settle_us=0.31801 and 12 more
   row tuning_current_at_release, met on the schematic: 0.00113956 % (at least -10, at most 10) at ff_passive_high

integ (pass):

::

   integ ff_passive_high: itune_low_ua=0.36853, itune_mid_ua=4.5498, itune_full_ua=10.286, itune_over_ua=10.692, itune_ratio=1.0395, vds_margin_mv=125.45, gm_low_us=23.909, gm_mid_us=122.01, gm_full_us=186.1, gm_over_us=189.69, gm_span=7.7837
   row integrator_vds_margin, met on the schematic: 125.446 mV (at least 50) at ff_passive_high
   row integrator_vds_margin_low_supply, met on the schematic: 83.3685 mV (at least 50) at ff_passive_high vdd=1.08
   row tuning_current_ratio, met on the schematic: 1.03954 (at most 1.15) at ff_passive_high

detector (pass):

::

   detector ff_passive_high: i_base=-9.1513e-10, i_high=-5.9151e-09, i_centre=-1.2568e-09, sum_before=-0.061671, sum_cycle2=-0.088697, sum_after=-0.091887, vcm_mean=0.54759, vcmf_mean=0.55084, error_pct=-0.91513, centre_gain=0.034162, fall_tracked_pct=89.441, follower_offset_mv=3.2535, sum_base=-0.059321, sum_high=-0.042911, detector_gain=1.641, agc_gm_us=0.30469, agc_zero_kohm=558.48, agc_cap_pf=16.548
   row detector_error, met on the schematic: -0.915129 % (at least -5, at most 5) at ff_passive_high
   row detector_error_1mhz, met on the schematic: 0.091586 % (at least -5, at most 5) at ff_passive_high fdet=1000000.0 itune=1u
   row detector_error_4mhz, met on the schematic: -0.780432 % (at least -5, at most 5) at ff_passive_high fdet=4000000.0 itune=11u
   row detector_fall, met on the schematic: 89.4414 % (at least 80) at ff_passive_high
   row detector_centre, met on the schematic: 0.0341623 (at least -0.1, at most 0.1) at ff_passive_high

pd (pass):

::

   pd ff_passive_high: ivdda=-2.3219e-08, ivdda_split=-2.324e-08, ivdda_absent=-2.4254e-08, ipd_na=23.219, ipd_split_na=23.24, ipd_vddd_absent_na=24.254
   row powerdown_current, met on the schematic: 23.219 nA (at most 250) at ff_passive_high
   row powerdown_split_supplies, met on the schematic: 23.2402 nA (at most 250) at ff_passive_high
   row powerdown_vddd_absent, met on the schematic: 24.2539 nA (at most 250) at ff_passive_high
