# Parameters of the antclk model at ss, typed from the loop bench's files of the last
# clean-clone CI run (signoff run at commit fcd7e88): the preset band's fit points and coarse
# curve (moved onto the fit points, +4.67 MHz), the neighbouring band's coarse curve,
# all 16 bands at VCTRL 0.9 V, the VCTRL input capacitance, the divider delay and VGB at the
# tail codes that the trim visited (other codes linear through those, tt at the mean slope of
# ss and ff). Not from that run: Icp is ten times the bias current of the first-landing review
# (20.1, 16.8, 23.8 uA), R holds Icp R at its tt value, C1 and C2 are the drawn values, the
# reset overlap is the plan's figure from the kit's Liberty, the frequency drift is the scratch
# run of the second review (0.34 V over -40 to 125 C in band 7 at tt), VGB settles in 50 ns,
# the monitor taps are 0.6, 0.9 and 1.2 V, the VGB window is the env_amp ladder's taps, and
# the duty figures are placeholders until the duty bench exists. No noise is measured yet.
# The model bench regenerates this file (make params).

corner = "ss"
temperature_c = 125.0
vdd = 1.71
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 1.4]
pump_up_a = [0.000168, 0.000168]
pump_down_a = [0.000168, 0.000168]
hold_vctrl_v = 0.9
r_ohm = 19142.9
c1_f = 3e-11
c2_f = 1e-12
oscillator_input_f = 3.28e-13
band = 2
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [1, 2]
tuning_f_hz = [
  [3979831704.8, 3983317824.5, 3986803944.2, 3991104418.6, 3995404892.9, 4000514811.1, 4005624729.4, 4011327377.5, 4017030025.6, 4023178384.3, 4029326743.0, 4035669490.4, 4042012237.9, 4048382017.3, 4054751796.8, 4060929295.9, 4067106794.9, 4072905544.7, 4078704294.5, 4083886172.4, 4089068050.3],
  [3930791926.5, 3934205363.8, 3937618801.1, 3941833535.6, 3946048270.2, 3951038668.5, 3956029066.8, 3961591428.0, 3967153789.2, 3973143384.0, 3979132978.9, 3985290533.8, 3991872880.2, 3997781497.3, 4003756065.1, 4009641909.6, 4015349319.2, 4020812739.4, 4027029149.8, 4032031181.0, 4037033212.1],
]
band_vctrl_v = 0.9
band_f_hz = [4084120135.8, 4033954857.1, 3982775142.6, 3937188017.7, 3885554950.9, 3844068725.5, 3801306370.1, 3761832911.6, 3710914087.4, 3675138810.6, 3638617629.2, 3604679807.3, 3567177975.0, 3535440481.0, 3502407807.1, 3471597713.1]
drift_hz_per_c = -229000.0
divider_delay_s = 8.087e-10
reset_overlap_s = 9.5e-10
lock_win_delay_s = 5e-10
vlo_v = 0.6
vmid_v = 0.9
vhi_v = 1.2
itail_vgb_v = [1.4871, 1.4654, 1.4437, 1.422, 1.4003, 1.3786, 1.3569, 1.3254]
vgb_low_v = 0.969
vgb_high_v = 1.2635
vgb_settle_s = 5e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
noise_frequency_hz = []
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = []
filter_noise_v2_hz = []
reference_noise_s2_hz = []
