# Crossings of the specification's ranges

Each block's bench was run once at the crossings below, which the three signoff corners do not reach. The runs are schematic, made by `make crossings` (`benches/crossings.py`), one `signoff sim` a bench on a configuration with these crossings as its corners, one nominal run each with no mismatch samples. The rows of the specification that a bench prints carry the verdict that `signoff sim` printed; the other figures are recorded, not judged.

| Crossing | Process, supply, temperature, passives |
|---|---|
| slow_cold | slow transistors and passives, 1.71 V, -40 C |
| fast_hot | fast transistors and passives, 1.71 V, 125 C |
| slow_low_rc | slow transistors, low resistors and capacitors, 1.71 V, 125 C |
| fast_high_rc | fast transistors, high resistors and capacitors, 1.89 V, -40 C |

## Rows

| Row | Verdict | signoff's text |
|---|---|---|
| range_low | met on the schematic | 3.08777 GHz (at most 3.12) at slow_low_rc; 4 values from 2.7851 to 3.0878 |
| range_high | missed on the schematic | 3.27558 GHz (at least 3.28) at fast_high_rc; 4 values from 3.2756 to 3.5553, 1 outside |
| band_overlap | met on the schematic | 5.8356 MHz (at least 1) at slow_cold; 4 values from 5.8356 to 25.051 |
| temperature_drift | met on the schematic | 180.277 mV (at least 0) at slow_cold; 4 values from 180.28 to 284.72 |
| duty | met on the schematic | 49.9835 % (at least 47, at most 53) at fast_hot; 4 values from 49.983 to 50.012 |
| helper_direction | met on the schematic | 1 (at least 1) at slow_cold; 4 values from 1 to 1 |
| balance_offset | not measured | 2 of 4 runs gave no value: at slow_cold, ngspice: Error: -1202.48 out of range for cosh, Error: -1202.48 out of range for cosh and 97 more; see build/signoff/crossings.sim.balance/spec/balance/slow_cold/run.log |

## Benches

| Bench | Crossing | Outcome | Wall s, all crossings | Figures |
|---|---|---|---|---|
| osc | slow_cold | failed: exit 1 | 264 | tten=3.0227e-09..3.548e-09, amplitude=1.2026, tstart=1.7642e-09, power=0.0089458, cm=0.64978, bias=1.4069, f_b00_v05_ghz=3.2641, f_b00_v07_ghz=3.2742, f_b00_v09_ghz=3.2853, f_b00_v11_ghz=3.2968, f_b00_v13_ghz=3.3083, kvco_b00_mhzv=56.544, f_b01_v05_ghz=3.2272, f_b01_v07_ghz=3.237, f_b01_v09_ghz=3.2477, f_b01_v11_ghz=3.2589, f_b01_v13_ghz=3.2701, kvco_b01_mhzv=54.739, f_b02_v05_ghz=3.1914, f_b02_v07_ghz=3.2009, f_b02_v09_ghz=3.2113, f_b02_v11_ghz=3.2222, f_b02_v13_ghz=3.233, kvco_b02_mhzv=53.224, f_b03_v05_ghz=3.1572, f_b03_v07_ghz=3.1664, f_b03_v09_ghz=3.1765, f_b03_v11_ghz=3.1871, f_b03_v13_ghz=3.1976, kvco_b03_mhzv=51.749, and 87 more figures not printed |
| osc | fast_hot | failed: exit 1 | 264 | tten=2.8423e-09..3.2831e-09, amplitude=1.3291, tstart=1.6293e-09, power=0.011332, cm=0.69117, bias=1.229, f_b00_v05_ghz=3.4517, f_b00_v07_ghz=3.4679, f_b00_v09_ghz=3.485, f_b00_v11_ghz=3.5021, f_b00_v13_ghz=3.5182, kvco_b00_mhzv=85.639, f_b01_v05_ghz=3.4188, f_b01_v07_ghz=3.4344, f_b01_v09_ghz=3.451, f_b01_v11_ghz=3.4677, f_b01_v13_ghz=3.4834, kvco_b01_mhzv=83.213, f_b02_v05_ghz=3.3867, f_b02_v07_ghz=3.402, f_b02_v09_ghz=3.4181, f_b02_v11_ghz=3.4343, f_b02_v13_ghz=3.4497, kvco_b02_mhzv=80.961, f_b03_v05_ghz=3.3559, f_b03_v07_ghz=3.3707, f_b03_v09_ghz=3.3864, f_b03_v11_ghz=3.4022, f_b03_v13_ghz=3.4171, kvco_b03_mhzv=78.895, and 87 more figures not printed |
| osc | slow_low_rc | failed: exit 1 | 264 | tten=2.8127e-09..3.2386e-09, amplitude=1.3992, tstart=1.6068e-09, power=0.011808, cm=0.73352, bias=1.3031, f_b00_v05_ghz=3.5067, f_b00_v07_ghz=3.5191, f_b00_v09_ghz=3.5316, f_b00_v11_ghz=3.5438, f_b00_v13_ghz=3.5553, kvco_b00_mhzv=61.728, f_b01_v05_ghz=3.4726, f_b01_v07_ghz=3.4846, f_b01_v09_ghz=3.4968, f_b01_v11_ghz=3.5087, f_b01_v13_ghz=3.5199, kvco_b01_mhzv=60.166, f_b02_v05_ghz=3.4394, f_b02_v07_ghz=3.451, f_b02_v09_ghz=3.463, f_b02_v11_ghz=3.4745, f_b02_v13_ghz=3.4855, kvco_b02_mhzv=58.679, f_b03_v05_ghz=3.4075, f_b03_v07_ghz=3.4188, f_b03_v09_ghz=3.4304, f_b03_v11_ghz=3.4417, f_b03_v13_ghz=3.4524, kvco_b03_mhzv=57.17, and 87 more figures not printed |
| osc | fast_high_rc | failed: exit 1 | 264 | tten=3.0529e-09..3.5906e-09, amplitude=1.1651, tstart=1.7854e-09, power=0.0096108, cm=0.6172, bias=1.3392, f_b00_v05_ghz=3.2182, f_b00_v07_ghz=3.2303, f_b00_v09_ghz=3.2444, f_b00_v11_ghz=3.2597, f_b00_v13_ghz=3.2756, kvco_b00_mhzv=73.457, f_b01_v05_ghz=3.1826, f_b01_v07_ghz=3.1942, f_b01_v09_ghz=3.2078, f_b01_v11_ghz=3.2227, f_b01_v13_ghz=3.238, kvco_b01_mhzv=71.082, f_b02_v05_ghz=3.148, f_b02_v07_ghz=3.1592, f_b02_v09_ghz=3.1723, f_b02_v11_ghz=3.1867, f_b02_v13_ghz=3.2017, kvco_b02_mhzv=68.922, f_b03_v05_ghz=3.1148, f_b03_v07_ghz=3.1256, f_b03_v09_ghz=3.1383, f_b03_v11_ghz=3.1523, f_b03_v13_ghz=3.1668, kvco_b03_mhzv=66.878, and 87 more figures not printed |
| buffer | slow_cold | ran | 4 | rising=3.1237e-09..5.8222e-09, falling=3.2923e-09..5.6535e-09, vmax=0.48363, vmin=-0.48362, band=10, f_ghz=2.9647, swing_mv=483.62, duty_pct=50.012 |
| buffer | fast_hot | ran | 4 | rising=3.024e-09..5.3856e-09, falling=3.1715e-09..5.238e-09, vmax=0.64327, vmin=-0.64252, band=3, f_ghz=3.3875, swing_mv=642.89, duty_pct=49.983 |
| buffer | slow_low_rc | ran | 4 | rising=3.2769e-09..5.6082e-09, falling=3.4226e-09..5.4625e-09, vmax=0.70969, vmin=-0.70845, band=3, f_ghz=3.4315, swing_mv=709.07, duty_pct=50.002 |
| buffer | fast_high_rc | ran | 4 | rising=3.1558e-09..5.8861e-09, falling=3.3264e-09..5.7154e-09, vmax=0.45943, vmin=-0.45968, band=10, f_ghz=2.9301, swing_mv=459.56, duty_pct=49.985 |
| bias | slow_cold | failed: unparsed figure 'the measure iosc_top found nothing' of bias at slow_cold (exit 1) | 4 |  |
| bias | fast_hot | failed: exit 1 | 4 | ib_osc_ua=27.283, ib_div_ua=29.339, ib_pump_ua=29.339, ib_pbuf_ua=29.339, ib_fll_ua=29.339, ib_buf_ua=29.339, vvar_v=1.2513, power_mw=0.51278, power_core_mw=0.21528, dib_dvdd_pct_per_v=4.4666, dvvar_dvdd_mv_per_v=2.9349, ifinal=2.7283e-05, t90=1.0939e-06, vvar_final=1.2513, vvar_leak=1.2465, tvvar=1.0637e-06, icell_pd=7.0224e-08, iout_pd=7.3977e-10, t90_wake=2.0179e-05, startup_us=1.0939, vvar_startup_us=1.0637, wake_us=0.17905, dvvar_1ua_mv=4.874, ipd_na=74.663, iosc_top=2.74e-05, iosc_mid=2.7391e-05, iosc_low=2.7303e-05, vout_98=0.26217, ib_04v_pct=99.679, ib_16v_pct=100.03, and 1 more figures not printed |
| bias | slow_low_rc | failed: exit 1 | 4 | ib_osc_ua=28.408, ib_div_ua=30.427, ib_pump_ua=30.427, ib_pbuf_ua=30.427, ib_fll_ua=30.427, ib_buf_ua=30.427, vvar_v=1.3253, power_mw=0.53412, power_core_mw=0.22538, dib_dvdd_pct_per_v=8.5597, dvvar_dvdd_mv_per_v=3.8069, ifinal=2.8408e-05, t90=9.7993e-07, vvar_final=1.3253, vvar_leak=1.3206, tvvar=1.12e-06, icell_pd=1.7229e-08, iout_pd=6.1308e-10, t90_wake=2.0217e-05, startup_us=0.97993, vvar_startup_us=1.12, wake_us=0.21691, dvvar_1ua_mv=4.709, ipd_na=20.908, iosc_top=2.8737e-05, iosc_mid=2.8729e-05, iosc_low=2.8576e-05, vout_98=0.2796, ib_04v_pct=99.468, ib_16v_pct=100.03, and 1 more figures not printed |
| bias | fast_high_rc | failed: exit 1 | 4 | ib_osc_ua=20.643, ib_div_ua=13.651, ib_pump_ua=13.651, ib_pbuf_ua=13.651, ib_fll_ua=13.651, ib_buf_ua=13.651, vvar_v=1.3778, power_mw=0.31399, power_core_mw=0.14597, dib_dvdd_pct_per_v=4.0648, dvvar_dvdd_mv_per_v=2.2651, ifinal=2.0643e-05, t90=8.8396e-07, vvar_final=1.3778, vvar_leak=1.3711, tvvar=1.1516e-06, icell_pd=9.3657e-09, iout_pd=2.8279e-10, t90_wake=2.0121e-05, startup_us=0.88396, vvar_startup_us=1.1516, wake_us=0.12129, dvvar_1ua_mv=6.758, ipd_na=11.062, iosc_top=2.0686e-05, iosc_mid=2.0665e-05, iosc_low=2.0635e-05, vout_98=0.15328, ib_04v_pct=99.858, ib_16v_pct=100.11, and 1 more figures not printed |
| div2 | slow_cold | ran | 167 | imax=0.4055..0.46771, imin=-0.46697..-0.40419, cmav=0.5275..0.63333, pav=0.0060267..0.0063229, ti1=8.0984e-09..9.7589e-09, ti5=1.0384e-08..1.2504e-08, tq1=8.2376e-09..9.9271e-09, tosc=8.2905e-09..1.0005e-08, tix=8.3829e-09..1.0102e-08, tup=8.3726e-09..1.4219e-08, tdn=8.394e-09..1.4235e-08, ad_2g9_mv=467.34, ad_3g5_mv=404.84, ad_3g2_mv=436.07, quad_err_deg=-2.2908, cm_mv=582.76, power_mw=6.1537, divides_2g9=1, divides_3g5=1, delay_ps=95.368, pushing_ps_per_v=-37.72, slope_mv_ps=4.717, slope_hold_mv_ps=6.1005, shape_ratio=1.076 |
| div2 | fast_hot | ran | 167 | imax=0.25623..0.29108, imin=-0.29305..-0.257, cmav=0.75994..0.85464, pav=0.0061098..0.0065191, ti1=8.0794e-09..1.0084e-08, ti5=1.0365e-08..1.2835e-08, tq1=8.2204e-09..1.0254e-08, tosc=8.2895e-09..1.0349e-08, tix=8.3647e-09..1.0428e-08, tup=8.3531e-09..1.386e-08, tdn=8.3777e-09..1.3879e-08, ad_2g9_mv=292.07, ad_3g5_mv=256.62, ad_3g2_mv=273.41, quad_err_deg=-1.1928, cm_mv=807.49, power_mw=6.3116, divides_2g9=1, divides_3g5=1, delay_ps=77.272, pushing_ps_per_v=-7.14, slope_mv_ps=4.1522, slope_hold_mv_ps=5.0556, shape_ratio=1.5107 |
| div2 | slow_low_rc | ran | 167 | imax=0.29866..0.34485, imin=-0.34359..-0.29911, cmav=0.596..0.71305, pav=0.0064953..0.0066463, ti1=8.0855e-09..1.009e-08, ti5=1.0371e-08..1.284e-08, tq1=8.2264e-09..1.026e-08, tosc=8.2894e-09..1.0349e-08, tix=8.3706e-09..1.0434e-08, tup=8.3603e-09..1.3866e-08, tdn=8.3817e-09..1.3883e-08, ad_2g9_mv=334.18, ad_3g5_mv=301.4, ad_3g2_mv=316.5, quad_err_deg=-1.244, cm_mv=657.7, power_mw=6.5368, divides_2g9=1, divides_3g5=1, delay_ps=83.328, pushing_ps_per_v=-20.04, slope_mv_ps=4.7369, slope_hold_mv_ps=5.8677, shape_ratio=1.4887 |
| div2 | fast_high_rc | ran | 167 | imax=0.37169..0.43424, imin=-0.42823..-0.37262, cmav=0.85377..0.94797, pav=0.0066129..0.0070439, ti1=8.0871e-09..9.7474e-09, ti5=1.0373e-08..1.2495e-08, tq1=8.2272e-09..9.9167e-09, tosc=8.2905e-09..1.0005e-08, tix=8.372e-09..1.0091e-08, tup=8.3611e-09..1.421e-08, tdn=8.3843e-09..1.4228e-08, ad_2g9_mv=431.24, ad_3g5_mv=372.15, ad_3g2_mv=400.63, quad_err_deg=-1.7555, cm_mv=900.88, power_mw=6.8274, divides_2g9=1, divides_3g5=1, delay_ps=84.15, pushing_ps_per_v=-11.32, slope_mv_ps=4.396, slope_hold_mv_ps=5.4296, shape_ratio=1.0915 |
| div2_slope | slow_cold | ran | 166 | tref=6.1621e-09, ttrk=6.2223e-09, tfall=6.6486e-09, switch_delay_ps=60.247, tr=7.2133e-09..1.0731e-07, hk=-0.12074..0.33017, held_mv_1=330.17, held_mv_2=293.14, held_mv_3=245.85, held_mv_4=190.87, held_mv_5=134.27, held_mv_6=79.525, held_mv_7=28.406, held_mv_8=-17.93, held_mv_9=-58.616, held_mv_10=-92.938, held_mv_11=-120.74, imax=0.44037, imin=-0.44044, cmav=0.58258, zero_phase_ps=66.13, held_slope_mv_ps=-4.2749, peak_over_sweep_mv=440.4, cm_mv=582.58 |
| div2_slope | fast_hot | ran | 166 | tref=6.1254e-09, ttrk=6.1596e-09, tfall=6.6358e-09, switch_delay_ps=34.261, tr=7.2265e-09..1.0733e-07, hk=-0.090325..0.23064, held_mv_1=230.64, held_mv_2=214.27, held_mv_3=191.26, held_mv_4=160.44, held_mv_5=123.93, held_mv_6=84.665, held_mv_7=44.974, held_mv_8=5.8942, held_mv_9=-31.842, held_mv_10=-63.379, held_mv_11=-90.325, imax=0.27754, imin=-0.27803, cmav=0.80732, zero_phase_ps=71.562, held_slope_mv_ps=-3.6274, peak_over_sweep_mv=277.79, cm_mv=807.32 |
| div2_slope | slow_low_rc | ran | 166 | tref=6.1373e-09, ttrk=6.1882e-09, tfall=6.9535e-09, switch_delay_ps=50.912, tr=7.5276e-09..1.0763e-07, hk=-0.11099..0.26288, held_mv_1=262.88, held_mv_2=243.49, held_mv_3=214.82, held_mv_4=177.83, held_mv_5=135.3, held_mv_6=90.023, held_mv_7=43.831, held_mv_8=-0.79594, held_mv_9=-42.282, held_mv_10=-79.45, held_mv_11=-110.99, imax=0.3211, imin=-0.32216, cmav=0.65746, zero_phase_ps=69.822, held_slope_mv_ps=-4.1569, peak_over_sweep_mv=321.63, cm_mv=657.46 |
| div2_slope | fast_high_rc | ran | 166 | tref=6.1194e-09, ttrk=6.1403e-09, tfall=6.953e-09, switch_delay_ps=20.877, tr=7.5572e-09..1.0766e-07, hk=-0.1319..0.28361, held_mv_1=283.61, held_mv_2=243.09, held_mv_3=192.41, held_mv_4=138.77, held_mv_5=85.925, held_mv_6=36.303, held_mv_7=-8.7855, held_mv_8=-48.681, held_mv_9=-82.663, held_mv_10=-110.36, held_mv_11=-131.9, imax=0.40414, imin=-0.40425, cmav=0.90086, zero_phase_ps=58.051, held_slope_mv_ps=-4.177, peak_over_sweep_mv=404.2, cm_mv=900.86 |
| sampler | slow_cold | ran | 217 | tref=1.499e-08, delay_s=4.9124e-11, vmax=0.75374, vmin=0.74043, hp=0.51987..0.90135, hn=0.63332..0.895, iavg=-1.4507e-05, vsup=1.71, kickback_mv=9.5708, offset_mv=0, pedestal_mv=2.5072, clk_delay_ps=49.124, power_mw=0.024808, delay_hi=5.1188e-11, clk_delay_ps_per_v=41.268, tr=4.9599e-09..8.52e-08, sample_phase_ps_1=-40.123, held_mv_1=268.02, sample_phase_ps_2=-10.14, held_mv_2=183.1, sample_phase_ps_3=19.84, held_mv_3=66.92, sample_phase_ps_4=49.82, held_mv_4=-61.832, sample_phase_ps_5=79.82, held_mv_5=-180.53, sample_phase_ps_6=109.83, held_mv_6=-273.77, sample_phase_ps_7=139.86, held_mv_7=-334.67, and 6 more figures not printed |
| sampler | fast_hot | ran | 217 | tref=1.4952e-08, delay_s=2.6512e-11, vmax=0.75615, vmin=0.7393, hp=0.54787..0.9773, hn=0.58698..0.94295, iavg=-1.5363e-05, vsup=1.71, kickback_mv=10.7, offset_mv=-0.0104, pedestal_mv=27.017, clk_delay_ps=26.512, power_mw=0.026271, delay_hi=2.8497e-11, clk_delay_ps_per_v=39.693, tr=4.9221e-09..8.5162e-08, sample_phase_ps_1=-77.861, held_mv_1=390.32, sample_phase_ps_2=-47.87, held_mv_2=333.24, sample_phase_ps_3=-17.88, held_mv_3=241.88, sample_phase_ps_4=12.12, held_mv_4=122.2, sample_phase_ps_5=42.13, held_mv_5=-11.126, sample_phase_ps_6=72.14, held_mv_6=-141.46, sample_phase_ps_7=102.15, held_mv_7=-254.8, and 6 more figures not printed |
| sampler | slow_low_rc | ran | 217 | tref=1.4965e-08, delay_s=4.1217e-11, vmax=0.75448, vmin=0.74089, hp=0.53836..0.94449, hn=0.60355..0.91721, iavg=-1.3956e-05, vsup=1.71, kickback_mv=9.1095, offset_mv=-0.0167, pedestal_mv=19.294, clk_delay_ps=41.217, power_mw=0.023865, delay_hi=4.3528e-11, clk_delay_ps_per_v=46.213, tr=4.9347e-09..8.5175e-08, sample_phase_ps_1=-65.283, held_mv_1=340.94, sample_phase_ps_2=-35.31, held_mv_2=278.95, sample_phase_ps_3=-5.33, held_mv_3=184.46, sample_phase_ps_4=24.66, held_mv_4=64.688, sample_phase_ps_5=54.67, held_mv_5=-63.294, sample_phase_ps_6=84.68, held_mv_6=-182.51, sample_phase_ps_7=114.7, held_mv_7=-279.11, and 6 more figures not printed |
| sampler | fast_high_rc | ran | 217 | tref=1.4934e-08, delay_s=2.8313e-11, vmax=0.75738, vmin=0.72915, hp=0.53387..0.97703, hn=0.55792..0.94918, iavg=-1.6715e-05, vsup=1.89, kickback_mv=20.847, offset_mv=-0.0003, pedestal_mv=11.021, clk_delay_ps=28.313, power_mw=0.03159, delay_hi=2.9522e-11, clk_delay_ps_per_v=24.191, tr=4.9041e-09..8.5144e-08, sample_phase_ps_1=-95.856, held_mv_1=419.11, sample_phase_ps_2=-65.86, held_mv_2=356.17, sample_phase_ps_3=-35.86, held_mv_3=258.03, sample_phase_ps_4=-5.86, held_mv_4=135.86, sample_phase_ps_5=24.15, held_mv_5=3.1264, sample_phase_ps_6=54.15, held_mv_6=-129.18, sample_phase_ps_7=84.15, held_mv_7=-250.69, and 6 more figures not printed |
| pump | slow_cold | failed: unparsed figure 'the measure ton' of pump at slow_cold (exit 1) | 165 |  |
| pump | fast_hot | failed: exit 1 | 165 | tref=7.5081e-09, ton=9.3879e-09, toff=1.0628e-08, ipos=1.5661e-06, isup=-0.00078767, vsup=1.71, ibranches=0.00039092, ineg=-1.8165e-06, izero=-1.2858e-07, ibig=4.5516e-06, ton0=9.3879e-09, toff0=1.0145e-08, ton7=9.3879e-09, toff7=1.1232e-08, ileak=-6.4305e-12, ref_phase_ps=8.126, iavg_p40mv_ua=1.5661, iavg_m40mv_ua=-1.8164, iavg_p120mv_ua=4.5516, iavg_0mv_ua=-0.12858, gm_ms=0.34084, tpul_ns=1.2405, tpul_min_ns=0.75729, tpul_max_ns=1.8441, tstart_ns=1.8798, ipd_ua_per_v=42.282, kpd_ua_rad=10.57, leak_na=0.0064305, power_mw=1.3469, pulser_power_mw=0.67845 |
| pump | slow_low_rc | failed: exit 1 | 165 | tref=7.5207e-09, ton=9.8116e-09, toff=1.1059e-08, ipos=1.7638e-06, isup=-0.00067473, vsup=1.71, ibranches=0.00037963, ineg=-2.109e-06, izero=-1.7661e-07, ibig=5.0637e-06, ton0=9.8116e-09, toff0=1.0562e-08, ton7=9.8118e-09, toff7=1.1658e-08, ileak=-6.4349e-12, ref_phase_ps=20.685, iavg_p40mv_ua=1.7638, iavg_m40mv_ua=-2.109, iavg_p120mv_ua=5.0637, iavg_0mv_ua=-0.17661, gm_ms=0.38814, tpul_ns=1.2472, tpul_min_ns=0.75085, tpul_max_ns=1.8465, tstart_ns=2.2909, ipd_ua_per_v=48.41, kpd_ua_rad=12.102, leak_na=0.0064349, power_mw=1.1538, pulser_power_mw=0.50462 |
| pump | fast_high_rc | failed: exit 1 | 165 | tref=7.4901e-09, ton=9.2968e-09, toff=1.0554e-08, ipos=2.4305e-06, isup=-0.00077359, vsup=1.89, ibranches=0.00037155, ineg=-2.5153e-06, izero=-4.5145e-08, ibig=6.084e-06, ton0=9.2968e-09, toff0=1.0072e-08, ton7=9.2968e-09, toff7=1.1161e-08, ileak=1.0803e-12, ref_phase_ps=-9.863, iavg_p40mv_ua=2.4305, iavg_m40mv_ua=-2.5153, iavg_p120mv_ua=6.084, iavg_0mv_ua=-0.045145, gm_ms=0.49173, tpul_ns=1.2572, tpul_min_ns=0.77512, tpul_max_ns=1.8641, tstart_ns=1.8067, ipd_ua_per_v=61.822, kpd_ua_rad=15.456, leak_na=0.0010803, power_mw=1.4621, pulser_power_mw=0.75984 |
| comparator | slow_cold | failed: unparsed figure 'the measure dk found nothing' of comparator at slow_cold (exit 1) | 4 |  |
| comparator | fast_hot | failed: exit 1 | 4 | vsupply=1.71, dk=4.1622e-10..5.8988e-10, vo=1.2165e-05..1.71, vp0=0.59943..0.90026, vn0=0.59952..0.90043, vpmax=0.60523..0.9039, vpmin=0.59914..0.90001, vnmax=0.60529..0.90403, vnmin=0.59921..0.90015, vdmax=-0.0098471..0.010733, vdmin=-0.010731..0.0098486, iavg=-7.347e-06, tdec_1mv_ps=589.88, tdec_10mv_ps=440.82, correct=1, kickback_mv=5.8029, kickback_diff_mv=0.84571, power_uw=12.563 |
| comparator | slow_low_rc | failed: exit 1 | 4 | vsupply=1.71, dk=6.2539e-10..1.0416e-09, vo=5.4119e-06..1.71, vp0=0.59943..0.90033, vn0=0.59948..0.90044, vpmax=0.60421..0.903, vpmin=0.59916..0.9001, vnmax=0.60423..0.90306, vnmin=0.5992..0.90018, vdmax=-0.0098026..0.010799, vdmin=-0.010798..0.0098031, iavg=-6.7045e-06, tdec_1mv_ps=1041.6, tdec_10mv_ps=675.33, correct=1, kickback_mv=4.7802, kickback_diff_mv=0.95901, power_uw=11.465 |
| comparator | fast_high_rc | failed: exit 1 | 4 | vsupply=1.89, dk=4.3763e-10..8.0256e-10, vo=1.2346e-06..1.89, vp0=0.59929..0.89936, vn0=0.60027..0.90034, vpmax=0.60305..0.90147, vpmin=0.59904..0.8991, vnmax=0.60405..0.90245, vnmin=0.60003..0.90009, vdmax=-0.0098064..0.010399, vdmin=-0.010343..0.009854, iavg=-7.1667e-06, tdec_1mv_ps=802.56, tdec_10mv_ps=459.42, correct=1, kickback_mv=3.771, kickback_diff_mv=0.73566, power_uw=13.545 |
| dzac | slow_cold | ran | 52 | vsupply=1.71, tcom=3.1059e-08, tset=3.1383e-08, tlast=4.5062e-08, tedge2=5.5062e-08, tfall=8.6708e-08, dip=1.7097, lo1=1.7096, tf1=1.8665e-07, tr2=2.0179e-07, tf2=2.4665e-07, lo3=1.7096, tf3=6.067e-07, lo=1.7031..1.7051, tf=3.2671e-07..4.6665e-07, hi=1.71, peak=0.00046637, iavg=-1.4633e-05, en_set=1, en_set_ps=324.24, clear_cycles=4, clear_delay_ps=1645.3, restart_ok=1, edge_ok=1, disable_ok=1, power_uw=25.022 |
| dzac | fast_hot | ran | 52 | vsupply=1.71, tcom=3.1046e-08, tset=3.1261e-08, tlast=4.505e-08, tedge2=5.505e-08, tfall=8.5941e-08, dip=1.7093, lo1=1.7093, tf1=1.8594e-07, tr2=2.0149e-07, tf2=2.4593e-07, lo3=1.7094, tf3=6.0594e-07, lo=1.7088..1.7094, tf=3.2594e-07..4.6594e-07, hi=1.71, peak=0.00074332, iavg=-1.6262e-05, en_set=1, en_set_ps=214.26, clear_cycles=4, clear_delay_ps=891.06, restart_ok=1, edge_ok=1, disable_ok=1, power_uw=27.808 |
| dzac | slow_low_rc | ran | 52 | vsupply=1.71, tcom=3.1053e-08, tset=3.1349e-08, tlast=4.5056e-08, tedge2=5.5056e-08, tfall=8.6481e-08, dip=1.7094, lo1=1.7093, tf1=1.8645e-07, tr2=2.0176e-07, tf2=2.4645e-07, lo3=1.7093, tf3=6.0648e-07, lo=1.7089..1.7094, tf=3.2648e-07..4.6645e-07, hi=1.71, peak=0.00095166, iavg=-1.5768e-05, en_set=1, en_set_ps=296.77, clear_cycles=4, clear_delay_ps=1425.6, restart_ok=1, edge_ok=1, disable_ok=1, power_uw=26.963 |
| dzac | fast_high_rc | ran | 52 | vsupply=1.89, tcom=3.1047e-08, tset=3.1241e-08, tlast=4.5051e-08, tedge2=5.5051e-08, tfall=8.5856e-08, dip=1.8896, lo1=1.8893, tf1=1.858e-07, tr2=2.0144e-07, tf2=2.458e-07, lo3=1.8896, tf3=6.059e-07, lo=1.8894..1.8896, tf=3.2585e-07..4.658e-07, hi=1.89, peak=0.00051039, iavg=-1.7559e-05, en_set=1, en_set_ps=194.19, clear_cycles=4, clear_delay_ps=805.33, restart_ok=1, edge_ok=1, disable_ok=1, power_uw=33.187 |
| pfd | slow_cold | failed: exit 1 | 198 | vsupply=1.71, up_w=-1.0724e-14..6.7923e-09, dn_w=-5.7021e-16..6.8547e-09, pass_w=-9.0479e-16..6.8419e-09, supply_i=-4.7401e-05..-1.8705e-05, tdz_ns=2.6094, tdz_up_ns=2.6094, tdz_dn_ns=2.6094, tdz_release_ns=2.3906, tdz_release_up_ns=2.3906, tdz_release_dn_ns=2.3906, release_gap_ns=0.21875, release_ratio=0.91617, release_ok=1, whole_up_ns=2.9716, whole_dn_ns=3.008, pass_whole=1, up_dn_sign_ok=1, passed_min_ns=2.9884, passed_ok=1, en1_up_ns=1.1317, en1_dn_ns=0.66389, en1_net_ns=0.46778, en1_net_late_ns=0.5448, en1_passthrough_ok=1, fll_off_ok=1, power_uw=31.985, power_active_uw=81.056 |
| pfd | fast_hot | failed: exit 1 | 198 | vsupply=1.71, up_w=-1.1965e-13..6.7917e-09, dn_w=1.0032e-14..6.8412e-09, pass_w=9.6607e-15..6.8633e-09, supply_i=-6.0258e-05..-2.0433e-05, tdz_ns=2.9062, tdz_up_ns=2.9062, tdz_dn_ns=2.9062, tdz_release_ns=2.625, tdz_release_up_ns=2.625, tdz_release_dn_ns=2.6406, release_gap_ns=0.26562, release_ratio=0.9086, release_ok=1, whole_up_ns=2.9891, whole_dn_ns=3.019, pass_whole=1, up_dn_sign_ok=1, passed_min_ns=3.0255, passed_ok=1, en1_up_ns=0.87311, en1_dn_ns=0.40045, en1_net_ns=0.47266, en1_net_late_ns=0.53582, en1_passthrough_ok=1, fll_off_ok=1, power_uw=34.94, power_active_uw=103.04 |
| pfd | slow_low_rc | failed: unparsed figure 'ngspice: Error: -1202.78 out of range for cosh' of pfd at slow_low_rc (exit 1) | 198 |  |
| pfd | fast_high_rc | failed: exit 1 | 198 | vsupply=1.89, up_w=-1.3873e-14..7.488e-09, dn_w=-2.6038e-15..7.5348e-09, pass_w=-3.1642e-15..7.5183e-09, supply_i=-3.6005e-05..-2.1765e-05, tdz_ns=3.0156, tdz_up_ns=3.0156, tdz_dn_ns=3.0156, tdz_release_ns=2.7031, tdz_release_up_ns=2.7031, tdz_release_dn_ns=2.7031, release_gap_ns=0.3125, release_ratio=0.89637, release_ok=1, whole_up_ns=-2.8975e-06, whole_dn_ns=-1.1231e-06, pass_whole=0, up_dn_sign_ok=0, passed_min_ns=-1.3035e-06, passed_ok=0, en1_up_ns=0.82625, en1_dn_ns=0.34803, en1_net_ns=0.47822, en1_net_late_ns=0.53035, en1_passthrough_ok=1, fll_off_ok=1, power_uw=41.136, power_active_uw=68.049 |
| fll_pump | slow_cold | ran | 5 | iout=3.495e-05, isupply=-0.00044911, up_high=2.0109e-08, dump_rest=0.82461, dump_low=0.74227, iup_t0_ua=67.76, iup_t3_ua=88.453, iup_t7_ua=115.99, idn_t0_ua=70.904, idn_t3_ua=112.99, idn_t7_ua=168.7, iup_ua=88.453, idn_ua=112.99, step_error_pct=22.57, swing_v=0.61352, iunit_ua=12.59, iunit_per_swing_ua_v=20.521, iunit_t7_ua=11.862, iunit_t7_low_ua=11.736, iunit_t7_high_ua=11.837, ratio_t7_t0=1.7118, iup_t7_low_ua=116.21, iup_t7_high_ua=114.9, idn_t7_low_ua=165.44, idn_t7_high_ua=169.19, range_dev_pct=1.9289, mismatch_pct=38.22, iboth_ua=54.288, ileak_na=0.00088999, dump_idle_t7_max_mv=386.61, and 13 more figures not printed |
| fll_pump | fast_hot | ran | 5 | iout=6.2084e-05, isupply=-0.00056753, up_high=2.0259e-08, dump_rest=0.87584, dump_low=0.70692, iup_t0_ua=86.756, iup_t3_ua=137.97, iup_t7_ua=206.03, idn_t0_ua=88.229, idn_t3_ua=140.59, idn_t7_ua=209.83, iup_ua=137.97, idn_ua=140.59, step_error_pct=0.60486, swing_v=0.61356, iunit_ua=17.41, iunit_per_swing_ua_v=28.376, iunit_t7_ua=17.328, iunit_t7_low_ua=17.13, iunit_t7_high_ua=17.188, ratio_t7_t0=2.3748, iup_t7_low_ua=207.24, iup_t7_high_ua=201.82, idn_t7_low_ua=203.87, idn_t7_high_ua=210.69, range_dev_pct=2.8386, mismatch_pct=4.3038, iboth_ua=8.8804, ileak_na=0.058423, dump_idle_t7_max_mv=87.979, and 13 more figures not printed |
| fll_pump | slow_low_rc | ran | 5 | iout=6.3021e-05, isupply=-0.00055503, up_high=2.0261e-08, dump_rest=0.87525, dump_low=0.69953, iup_t0_ua=87.167, iup_t3_ua=138.97, iup_t7_ua=207.75, idn_t0_ua=88.144, idn_t3_ua=140.3, idn_t7_ua=209.07, iup_ua=138.97, idn_ua=140.3, step_error_pct=0.65896, swing_v=0.61355, iunit_ua=17.455, iunit_per_swing_ua_v=28.448, iunit_t7_ua=17.367, iunit_t7_low_ua=17.156, iunit_t7_high_ua=17.23, ratio_t7_t0=2.3834, iup_t7_low_ua=208.46, iup_t7_high_ua=203.68, idn_t7_low_ua=203.28, idn_t7_high_ua=209.84, range_dev_pct=2.7702, mismatch_pct=2.9787, iboth_ua=6.1587, ileak_na=0.05843, dump_idle_t7_max_mv=83.417, and 13 more figures not printed |
| fll_pump | fast_high_rc | ran | 5 | iout=5.588e-05, isupply=-0.00052051, up_high=2.2385e-08, dump_rest=0.88172, dump_low=0.76362, iup_t0_ua=77.407, iup_t3_ua=123.56, iup_t7_ua=184.94, idn_t0_ua=79.619, idn_t3_ua=127.05, idn_t7_ua=189.93, iup_ua=123.56, idn_ua=127.05, step_error_pct=0.33599, swing_v=0.67812, iunit_ua=15.663, iunit_per_swing_ua_v=23.098, iunit_t7_ua=15.62, iunit_t7_low_ua=15.386, iunit_t7_high_ua=15.598, ratio_t7_t0=2.3892, iup_t7_low_ua=185.44, iup_t7_high_ua=183.25, idn_t7_low_ua=183.83, idn_t7_high_ua=191.1, range_dev_pct=3.2126, mismatch_pct=4.1933, iboth_ua=7.849, ileak_na=0.0009182, dump_idle_t7_max_mv=52.601, and 13 more figures not printed |
| div16 | slow_cold | ran | 43 | tf1=2.3046e-08, tf2=3.2787e-08, tf4=5.2299e-08, tf5=6.2055e-08, pav=-0.00022107, fbhold=2.1895e-07, tr=2.0606e-09..6.0597e-08, fb_freq_mhz=102.5, ratio=16, fb_offset_ps=1457.6, fb_first_ps=1472.9, power_mw=0.37802, fb_reset_mv=0.00021895, fmax_ghz=2.5 |
| div16 | fast_hot | ran | 43 | tf1=2.2666e-08, tf2=3.2414e-08, tf4=5.1926e-08, tf5=6.1682e-08, pav=-0.00028454, fbhold=1.597e-06, tr=2.0489e-09..6.0585e-08, fb_freq_mhz=102.5, ratio=16, fb_offset_ps=1096.7, fb_first_ps=1104.9, power_mw=0.48656, fb_reset_mv=0.001597, fmax_ghz=6 |
| div16 | slow_low_rc | ran | 43 | tf1=2.2948e-08, tf2=3.2687e-08, tf4=5.22e-08, tf5=6.1956e-08, pav=-0.00025469, fbhold=3.7867e-07, tr=2.054e-09..6.0591e-08, fb_freq_mhz=102.5, ratio=16, fb_offset_ps=1365.1, fb_first_ps=1382.1, power_mw=0.43551, fb_reset_mv=0.00037867, fmax_ghz=3 |
| div16 | fast_high_rc | ran | 43 | tf1=2.2557e-08, tf2=3.2307e-08, tf4=5.1819e-08, tf5=6.1575e-08, pav=-0.00028144, fbhold=3.989e-07, tr=2.0493e-09..6.0586e-08, fb_freq_mhz=102.5, ratio=16, fb_offset_ps=988.93, fb_first_ps=995.19, power_mw=0.53192, fb_reset_mv=0.0003989, fmax_ghz=5.5 |
| loop_filter | slow_cold | ran | 3 | r_kohm=5.3794, c1_pf=45.476, c2_pf=3.249, v06=0.57243, v09=0.85672, v12=1.1412, vload_06_v=0.34628, vload_09_v=0.59652, vload_12_v=0.76192, t09_cross=2.5229e-05, idd_on=-4.3824e-05, idd_off=-4.319e-11, vpreset_06_v=0.57243, vpreset_09_v=0.85672, vpreset_12_v=1.1412, droop_06_mv=226.15, droop_09_mv=260.19, droop_12_mv=379.29, settle_09_us=4.2295, power_uw=74.939, ioff_na=0.04319 |
| loop_filter | fast_hot | ran | 3 | r_kohm=4.3513, c1_pf=36.735, c2_pf=2.1453, v06=0.57393, v09=0.85795, v12=1.142, vload_06_v=0.38046, vload_09_v=0.63781, vload_12_v=0.94254, t09_cross=2.2847e-05, idd_on=-5.1809e-05, idd_off=-3.5949e-07, vpreset_06_v=0.57393, vpreset_09_v=0.85795, vpreset_12_v=1.142, droop_06_mv=193.47, droop_09_mv=220.14, droop_12_mv=199.42, settle_09_us=1.8471, power_uw=88.593, ioff_na=359.49 |
| loop_filter | slow_low_rc | ran | 3 | r_kohm=4.3855, c1_pf=35.887, c2_pf=2.5638, v06=0.57443, v09=0.85832, v12=1.1422, vload_06_v=0.38406, vload_09_v=0.63729, vload_12_v=0.93281, t09_cross=2.2934e-05, idd_on=-5.3444e-05, idd_off=-1.3767e-08, vpreset_06_v=0.57443, vpreset_09_v=0.85832, vpreset_12_v=1.1422, droop_06_mv=190.37, droop_09_mv=221.03, droop_12_mv=209.41, settle_09_us=1.9338, power_uw=91.389, ioff_na=13.767 |
| loop_filter | fast_high_rc | ran | 3 | r_kohm=5.4636, c1_pf=45.476, c2_pf=3.2443, v06=0.63174, v09=0.9463, v12=1.2609, vload_06_v=0.40166, vload_09_v=0.68607, vload_12_v=0.99933, t09_cross=2.3912e-05, idd_on=-4.695e-05, idd_off=-6.4362e-11, vpreset_06_v=0.63174, vpreset_09_v=0.9463, vpreset_12_v=1.2609, droop_06_mv=230.07, droop_09_mv=260.23, droop_12_mv=261.53, settle_09_us=2.9123, power_uw=88.735, ioff_na=0.064362 |
| outbuf | slow_cold | ran | 2 | vmax=0.65388, vmin=-0.65396, trise1=3.4804e-09, tfall1=3.6361e-09, trise2=3.7929e-09, tin=3.4393e-09, tout=3.4804e-09, idd=-0.0031888, swing_mv=653.92, duty_pct=49.845, delay_ps=41.054, power_mw=5.4528, cin_ff=13.438, tin_hi=3.4393e-09, tout_hi=3.48e-09, tin_lo=3.4393e-09, tout_lo=3.4808e-09, ddelay_dvdd_ps_per_v=-8.18 |
| outbuf | fast_hot | ran | 2 | vmax=0.41537, vmin=-0.41595, trise1=3.4709e-09, tfall1=3.6266e-09, trise2=3.7834e-09, tin=3.4389e-09, tout=3.4709e-09, idd=-0.0028752, swing_mv=415.66, duty_pct=49.839, delay_ps=32.038, power_mw=4.9165, cin_ff=13.07, tin_hi=3.4389e-09, tout_hi=3.4707e-09, tin_lo=3.4389e-09, tout_lo=3.4711e-09, ddelay_dvdd_ps_per_v=-3.36 |
| outbuf | slow_low_rc | ran | 2 | vmax=0.45412, vmin=-0.45464, trise1=3.4728e-09, tfall1=3.6285e-09, trise2=3.7853e-09, tin=3.4388e-09, tout=3.4728e-09, idd=-0.0029618, swing_mv=454.38, duty_pct=49.84, delay_ps=33.962, power_mw=5.0646, cin_ff=13.154, tin_hi=3.4388e-09, tout_hi=3.4725e-09, tin_lo=3.4388e-09, tout_lo=3.4731e-09, ddelay_dvdd_ps_per_v=-6.23 |
| outbuf | fast_high_rc | ran | 2 | vmax=0.64861, vmin=-0.64871, trise1=3.4754e-09, tfall1=3.6312e-09, trise2=3.7879e-09, tin=3.4394e-09, tout=3.4754e-09, idd=-0.0031958, swing_mv=648.66, duty_pct=49.849, delay_ps=36.037, power_mw=6.04, cin_ff=13.118, tin_hi=3.4394e-09, tout_hi=3.4753e-09, tin_lo=3.4394e-09, tout_lo=3.4755e-09, ddelay_dvdd_ps_per_v=-2.11 |
| helper | slow_cold | ran | 169 | vstart=0.89726, vstop=0.655..1.0308, enmax=1.7105..1.7106, passedmax=1.7921..1.7927, dv_early_mv=-242.26, dv_late_mv=133.57, woke_early=1, woke_late=1, direction_ok=1 |
| helper | fast_hot | ran | 169 | vstart=0.90258, vstop=0.62048..1.1432, enmax=1.7111..1.7111, passedmax=1.764..1.7654, dv_early_mv=-282.09, dv_late_mv=240.59, woke_early=1, woke_late=1, direction_ok=1 |
| helper | slow_low_rc | ran | 169 | vstart=0.89829, vstop=0.6202..1.1673, enmax=1.7109..1.711, passedmax=1.7578..1.7586, dv_early_mv=-278.09, dv_late_mv=268.99, woke_early=1, woke_late=1, direction_ok=1 |
| helper | fast_high_rc | ran | 169 | vstart=0.90079, vstop=0.62393..1.1168, enmax=1.8908..1.8908, passedmax=1.9555..1.957, dv_early_mv=-276.87, dv_late_mv=216.05, woke_early=1, woke_late=1, direction_ok=1 |
| balance | slow_cold | failed: unparsed figure 'ngspice: Error: -1202.48 out of range for cosh' of balance at slow_cold (exit 1) | 231 |  |
| balance | fast_hot | failed: unparsed figure 'ngspice: Error: -3.10245e+06 out of range for cosh' of balance at fast_hot (exit 1) | 231 |  |
| balance | slow_low_rc | failed: exit 1 | 231 | edge=2.3779e-08..3.7539e-08, inow=-2.6515e-06..-1.1245e-06, pnow=1.1665e-06..2.6617e-06, hp=0.56573..0.58546, hn=0.61543..0.62868, fbrise=2.5688e-08..3.5698e-08, vctrl_v_1=0.5, fb_offset_ns_1=1.9085, held_mv_1=-29.973, net_ua_1=-1.1244, helper_filter_osc_na_1=42.057, offset_ua_1=0.0099077, vctrl_v_2=0.5, fb_offset_ns_2=-1.8415, held_mv_2=-62.943, net_ua_2=-2.3688, helper_filter_osc_na_2=45.517, offset_ua_2=0.013368, pump_gain_na_mv_1=37.847, ref_lag_ps_1=29.36, vctrl_v_3=0.7, fb_offset_ns_3=1.9085, held_mv_3=-29.971, net_ua_3=-1.2376, helper_filter_osc_na_3=77.909, offset_ua_3=-0.1305, vctrl_v_4=0.7, fb_offset_ns_4=-1.8415, held_mv_4=-62.942, net_ua_4=-2.5053, and 48 more figures not printed |
| balance | fast_high_rc | failed: exit 1 | 231 | edge=2.3145e-08..3.6281e-08, inow=-3.3115e-07..2.6468e-06, pnow=-2.6466e-06..3.2622e-07, hp=0.89022..0.91824, hn=0.87373..0.89534, fbrise=2.4671e-08..3.4683e-08, vctrl_v_1=0.5, fb_offset_ns_1=1.5256, held_mv_1=44.511, net_ua_1=2.6468, helper_filter_osc_na_1=0.28, offset_ua_1=0.29826, vctrl_v_2=0.5, fb_offset_ns_2=-1.5976, held_mv_2=-5.1158, net_ua_2=0.028413, helper_filter_osc_na_2=0.36192, offset_ua_2=0.29834, pump_gain_na_mv_1=52.764, ref_lag_ps_1=20.4, vctrl_v_3=0.7, fb_offset_ns_3=1.5256, held_mv_3=44.514, net_ua_3=2.4712, helper_filter_osc_na_3=-4.813, offset_ua_3=0.05356, vctrl_v_4=0.7, fb_offset_ns_4=-1.5976, held_mv_4=-5.1127, net_ua_4=-0.22405, and 48 more figures not printed |
