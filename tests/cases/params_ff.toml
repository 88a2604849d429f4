# Parameters of the antclk model at ff, typed from the loop bench's files of the last
# clean-clone CI run (signoff run at commit fcd7e88): the preset band's fit points and coarse
# curve (moved onto the fit points, +3.85 MHz), the neighbouring band's coarse curve,
# all 16 bands at VCTRL 0.9 V, the VCTRL input capacitance, the divider delay and VGB at the
# tail codes that the trim visited (other codes linear through those, tt at the mean slope of
# ss and ff). Not from that run: Icp is ten times the bias current of the first-landing review
# (20.1, 16.8, 23.8 uA), R holds Icp R at its tt value, C1 and C2 are the drawn values, the
# reset overlap is the plan's figure from the kit's Liberty, the frequency drift is the scratch
# run of the second review (0.34 V over -40 to 125 C in band 7 at tt), VGB settles in 50 ns,
# the monitor taps are 0.6, 0.9 and 1.2 V, the VGB window is the env_amp ladder's taps, and
# the duty figures are placeholders until the duty bench exists. No noise is measured yet.
# The model bench regenerates this file (make params).

corner = "ff"
temperature_c = -40.0
vdd = 1.89
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 1.4]
pump_up_a = [0.00023799999999999998, 0.00023799999999999998]
pump_down_a = [0.00023799999999999998, 0.00023799999999999998]
hold_vctrl_v = 0.9
r_ohm = 13512.6
c1_f = 3e-11
c2_f = 1e-12
oscillator_input_f = 5.37e-13
band = 13
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [13, 14]
tuning_f_hz = [
  [3960955151.2, 3963437661.3, 3965920171.4, 3969268084.8, 3972615998.1, 3976897003.7, 3981178009.4, 3986250400.6, 3991493464.7, 3996783371.7, 4002312359.9, 4007860766.5, 4013366298.1, 4018851007.6, 4024431927.4, 4029995849.1, 4035559770.8, 4041095121.0, 4046630471.1, 4051746581.3, 4056862691.5],
  [3926505627.1, 3928952788.7, 3931399950.3, 3934690965.4, 3937981980.5, 3942198977.9, 3946415975.2, 3951388676.1, 3956361376.9, 3961756846.2, 3967152315.5, 3972564270.1, 3977976224.7, 3983334287.6, 3988692350.5, 3994146708.0, 3999601065.5, 4005006105.1, 4010411144.7, 4015406750.5, 4020402356.4],
]
band_vctrl_v = 0.9
band_f_hz = [4561249104.2, 4512302202.6, 4461460549.2, 4416165147.0, 4364535096.9, 4322904825.7, 4278830966.9, 4239091487.5, 4187817797.6, 4151833255.6, 4113444823.7, 4078743436.6, 4038543173.8, 4006006316.5, 3970944623.4, 3939467982.7]
drift_hz_per_c = -229000.0
divider_delay_s = 5.056e-10
reset_overlap_s = 3.5e-10
lock_win_delay_s = 5e-10
vlo_v = 0.6
vmid_v = 0.9
vhi_v = 1.2
itail_vgb_v = [1.3567, 1.097, 0.8373, 0.6507, 0.464, 0.2773, 0.0907, 0.05]
vgb_low_v = 1.071
vgb_high_v = 1.3965
vgb_settle_s = 5e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
noise_frequency_hz = []
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = []
filter_noise_v2_hz = []
reference_noise_s2_hz = []
