# Parameters of the antclk model at tt, typed from the loop bench's files of the last
# clean-clone CI run (signoff run at commit fcd7e88): the preset band's fit points and coarse
# curve (moved onto the fit points, +4.33 MHz), the neighbouring band's coarse curve,
# all 16 bands at VCTRL 0.9 V, the VCTRL input capacitance, the divider delay and VGB at the
# tail codes that the trim visited (other codes linear through those, tt at the mean slope of
# ss and ff). Not from that run: Icp is ten times the bias current of the first-landing review
# (20.1, 16.8, 23.8 uA), R holds Icp R at its tt value, C1 and C2 are the drawn values, the
# reset overlap is the plan's figure from the kit's Liberty, the frequency drift is the scratch
# run of the second review (0.34 V over -40 to 125 C in band 7 at tt), VGB settles in 50 ns,
# the monitor taps are 0.6, 0.9 and 1.2 V, the VGB window is the env_amp ladder's taps, and
# the duty figures are placeholders until the duty bench exists. No noise is measured yet.
# The model bench regenerates this file (make params).

corner = "tt"
temperature_c = 27.0
vdd = 1.8
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 1.4]
pump_up_a = [0.000201, 0.000201]
pump_down_a = [0.000201, 0.000201]
hold_vctrl_v = 0.9
r_ohm = 16000.0
c1_f = 3e-11
c2_f = 1e-12
oscillator_input_f = 4.14e-13
band = 7
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [6, 7]
tuning_f_hz = [
  [3984644677.9, 3987564151.3, 3990483624.8, 3994209844.1, 3997936063.3, 4002534177.0, 4007132290.7, 4012414524.8, 4017696758.9, 4023433700.7, 4029170642.5, 4035059611.6, 4040948580.6, 4046880070.8, 4052811560.9, 4058636300.3, 4064461039.7, 4070098615.2, 4075736190.8, 4080901646.8, 4086067102.9],
  [3944896459.4, 3947780739.8, 3950665020.3, 3954341449.7, 3958017879.1, 3962553551.9, 3967089224.7, 3972280205.6, 3977471186.5, 3983097378.5, 3989237195.0, 3994568980.8, 4000216818.5, 4005942126.5, 4011649766.7, 4017289480.0, 4023229889.6, 4028737651.2, 4034245412.8, 4039266803.7, 4044288194.7],
]
band_vctrl_v = 0.9
band_f_hz = [4318729230.8, 4268738798.9, 4217100069.7, 4171257536.1, 4118939502.2, 4076942009.6, 4032944687.6, 3993047272.0, 3941001400.4, 3905062385.4, 3867143184.8, 3832618091.8, 3793255122.8, 3760931742.3, 3726538732.6, 3695320113.7]
drift_hz_per_c = -229000.0
divider_delay_s = 6.234e-10
reset_overlap_s = 5e-10
lock_win_delay_s = 5e-10
vlo_v = 0.6
vmid_v = 0.9
vhi_v = 1.2
itail_vgb_v = [1.6296, 1.5116, 1.3936, 1.2756, 1.1576, 1.0396, 0.9216, 0.8036]
vgb_low_v = 1.02
vgb_high_v = 1.33
vgb_settle_s = 5e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
noise_frequency_hz = []
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = []
filter_noise_v2_hz = []
reference_noise_s2_hz = []
