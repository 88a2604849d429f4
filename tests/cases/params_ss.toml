# Parameters of the antclk model at ss, measured by the model bench
# (benches/model.py), with the [track] table from the oscillator bench (benches/osc.sp)
# and the drift from the osc_temp bench (benches/osc_temp.py), in
# `signoff sim signoff/antclk.toml model, osc and osc_temp --corner tt, ss and ff, one run a corner, at commit b7ce31a`,
# and copied here by `python3 -m antclk.model copy`.

corner = "ss"
temperature_c = 125.0
vdd = 1.71
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
pump_up_a = [0.0001597603102274705, 0.00016037148535219748, 0.00016068317175998108, 0.00016070408356404716, 0.00016062274984049346, 0.00016011549822742978, 0.0001591070999901957, 0.00015756606057895295, 0.00015552596058834292, 0.00015278809746484287, 0.00014783878515789182]
pump_down_a = [0.00016262137738732018, 0.00016674452784216418, 0.00016847767847264264, 0.0001691592930151623, 0.0001692093720371074, 0.00016870543731827066, 0.00016756768689422252, 0.00016592618922090728, 0.0001636894182576334, 0.0001597608455127499, 0.00015299505901872072]
hold_vctrl_v = 0.90497078406
r_ohm = 19176.53646332069
c1_f = 3.34647787007846e-11
c2_f = 1.1097964463751828e-12
oscillator_input_f = 4.455735022832473e-13
band = 1
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [0, 1, 2, 3]
tuning_f_hz = [
  [4008252734.8574796, 4013126112.438221, 4018649959.040304, 4024507566.2502418, 4030949029.4873466, 4037756235.4501266, 4044622754.3232956, 4051766423.255175, 4058901145.524159, 4065922665.339631, 4072958999.969882, 4079720919.7671247, 4086313991.437337, 4092836504.262773, 4098881622.7793293, 4104952871.7663136, 4110770229.0473914, 4116462440.418804, 4122204726.835195, 4127719501.101271, 4133265575.1366134],
  [3960215627.7094293, 3964914434.5949636, 3970242713.0237794, 3975920685.9535494, 3982155394.3268437, 3988531918.8802466, 3995137116.9114594, 4002049778.261413, 4009079069.3302374, 4016116612.479559, 4023024649.8698177, 4029213656.1163116, 4035560507.620934, 4041801121.1150656, 4047645829.926493, 4053474428.196981, 4059064528.5095277, 4064546440.5917, 4070052283.515964, 4075345248.4685316, 4080702883.1018286],
  [3913516103.253167, 3918090919.7411103, 3923251437.782554, 3928752666.0898266, 3934762320.8723817, 3941139757.220311, 3947519893.127432, 3954186416.7208233, 3960841186.86811, 3967408852.7333174, 3973910016.2524347, 3980199193.961231, 3986301071.7858386, 3992341864.232204, 3997953746.5481095, 4003557770.3123474, 4008932215.4964695, 4014199704.4803615, 4019494878.756306, 4024612884.960449, 4029729339.7297873],
  [3868987136.3513765, 3873432387.682444, 3878440449.722642, 3883758233.8899865, 3889584803.2121134, 3895737868.2066684, 3901932104.4095607, 3908378361.3519244, 3914821635.6781864, 3921160844.6547, 3927436376.7585807, 3933512157.2620077, 3939402891.411714, 3945204200.3049445, 3950618236.8680882, 3956009781.3780646, 3961188734.1677594, 3966265658.91816, 3971388195.544885, 3976285279.0380654, 3981241687.0156045],
]
band_vctrl_v = 0.9
band_f_hz = [4076244950.3685126, 4026349425.6888742, 3975885068.3423014, 3930782151.923708, 3880400729.9895334, 3839176014.6812854, 3797187037.1342106, 3757952004.600084, 3707454237.299498, 3672316162.7728906, 3636439226.90588, 3602478900.1091228, 3566223265.6155205, 3534302125.670754, 3501634291.8281746, 3470732074.0309973]
divider_delay_s = 8.347202477801234e-10
reset_overlap_s = 5.092976078757326e-10
lock_win_delay_s = 5.324191365820511e-10
vlo_v = 0.69362792167
vmid_v = 0.89391570183
vhi_v = 1.094203482
vgb_low_v = 0.97069979208
vgb_high_v = 1.2850496881
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [1.012117166678022e-14, 7.984532167292051e-15, 7.398757610971935e-15, 6.977711998452683e-15, 6.347427653890028e-15, 5.589277652953667e-15, 4.74294506668587e-15, 3.973895305425126e-15, 3.0452543319647093e-15, 1.3753948506748322e-15, -1.4113453595401615e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = [-55.24149523941681, -55.24149523941681, -55.24149523941681, -55.24149523941681, -55.24149523941681, -55.24149523941681, -55.24149523941681, -55.24149523941681, -55.24149523941681, -55.24149523941681, -55.24149523941681, -57.84643543326151, -60.63239047136725, -63.59310471702781, -66.69275304477299, -69.86986443796718, -73.04962644845817, -76.16005433863675, -79.147741415164, -81.98964471467602, -84.69482857997801, -87.29739478417257, -89.84073326730538, -92.3624320461915, -94.88171324844642, -97.39668844673207, -99.89270233137862, -102.3574328518161, -104.79358271862812, -107.22104659763345, -109.67094799945184, -112.17593914975635, -114.76185818183112, -117.4417283376256, -120.21357117774195, -123.05939065982238, -125.9452505233125, -128.82286983365938, -131.63778641453231, -134.3430175378204, -136.91220940762304, -139.34339426864065, -141.65330942420786, -143.86715472488265, -146.0104307537414, -148.1044627605159, -150.1653439907631, -152.20441909341096, -154.22934706854795, -156.2452334279345, -158.2553214525662, -158.2553214525662, -158.2553214525662, -158.2553214525662, -158.2553214525662, -158.2553214525662, -158.2553214525662, -158.2553214525662, -158.2553214525662, -158.2553214525662, -158.2553214525662]
pump_noise_a2_hz = [3.6021888172417264e-19, 2.94575408113283e-19, 2.410053378049873e-19, 1.9727646640695102e-19, 1.6157158434517005e-19, 1.3241087436227541e-19, 1.0858890832966356e-19, 8.912347962364525e-20, 7.321403392168373e-20, 6.020788678015534e-20, 4.957276032106559e-20, 4.0874449735826706e-20, 3.3758655836648634e-20, 2.793620223550362e-20, 2.3171003261785704e-20, 1.9270267491707983e-20, 1.6076518185678804e-20, 1.3461090944292458e-20, 1.1318833412850028e-20, 9.563783631087465e-21, 8.125644922862963e-21, 6.946908751993236e-21, 5.9805044534495394e-21, 5.187878056238643e-21, 4.537422725900336e-21, 4.003202232720252e-21, 3.563927327102674e-21, 3.202160232430772e-21, 2.903722488254974e-21, 2.657248461032852e-21, 2.453772972525031e-21, 2.2862470553577785e-21, 2.1490042667431835e-21, 2.037331462705862e-21, 1.9472539033172894e-21, 1.8754916745740416e-21, 1.819474214057392e-21, 1.77733164291937e-21, 1.7478135583608803e-21, 1.7300565680421312e-21, 1.723028825984145e-21, 1.7243677963868165e-21, 1.7283656591480492e-21, 1.7234455852080205e-21, 1.6909759960806393e-21, 1.6088049836149294e-21, 1.4613822408969105e-21, 1.2518999623477864e-21, 1.0061495397349756e-21, 7.621805264069132e-22, 5.526893413545399e-22, 3.934377138205961e-22, 2.8346984096810135e-22, 2.1244137087944313e-22, 1.680166228931815e-22, 1.399982898995944e-22, 1.213780529646453e-22, 1.077486816890401e-22, 9.636859271758421e-23, 8.553052483479947e-23, 7.431585088709395e-23]
filter_noise_v2_hz = [3.950228290445963e-16, 3.9502282514906113e-16, 3.9502281902750435e-16, 3.950228092886653e-16, 3.9502279390527553e-16, 3.950227694588036e-16, 3.950227307817065e-16, 3.9502266944690745e-16, 3.950225722175451e-16, 3.9502241814520516e-16, 3.95022173919143e-16, 3.950217869100302e-16, 3.9502117352323527e-16, 3.9502020135125357e-16, 3.95018660554331e-16, 3.9501621862672234e-16, 3.950123484540432e-16, 3.9500621480004375e-16, 3.9499649403363947e-16, 3.9498108864941527e-16, 3.949566752067431e-16, 3.949179886967059e-16, 3.9485669020060415e-16, 3.9475957764739334e-16, 3.9460576239334545e-16, 3.943622270231976e-16, 3.939768646628147e-16, 3.933676467637175e-16, 3.924059514230943e-16, 3.90891361939052e-16, 3.885147032553373e-16, 3.8480658784037505e-16, 3.7907245158633786e-16, 3.703264364351146e-16, 3.5726246004741395e-16, 3.3834551125335886e-16, 3.121499908002477e-16, 2.780335430368409e-16, 2.3698309941272943e-16, 1.92044248310899e-16, 1.4766482573593197e-16, 1.08080204062839e-16, 7.58530221739717e-17, 5.1510257710771783e-17, 3.414386311454495e-17, 2.2253158274190757e-17, 1.433889343260079e-17, 9.170070940407976e-18, 5.835919737052731e-18, 3.702402281136116e-18, 2.344166146852893e-18, 1.4823151070958896e-18, 9.365745955906283e-19, 5.914561303589555e-19, 3.733899084939438e-19, 2.3567531634071977e-19, 1.4873381925644845e-19, 9.385773733455388e-20, 5.922542187690862e-20, 3.737078264606254e-20, 2.3580193033357297e-20]
reference_noise_s2_hz = [8.415497950947703e-33, 6.942275803621199e-33, 5.7290472328469226e-33, 4.729922376839598e-33, 3.907112264994532e-33, 3.2294985619416905e-33, 2.6714558754911938e-33, 2.2118820119640976e-33, 1.8333994599849663e-33, 1.5216978654175702e-33, 1.2649925957862271e-33, 1.0535788978003306e-33, 8.794647664199255e-34, 7.360686276159011e-34, 6.179703909684335e-34, 5.20706448682447e-34, 4.406008623584889e-34, 3.746263484260037e-34, 3.2028980141382133e-34, 2.755380232765648e-34, 2.386800917070687e-34, 2.0832343017932956e-34, 1.8332116107814482e-34, 1.6272875029133474e-34, 1.4576830319908763e-34, 1.3179916153686997e-34, 1.2029368905176216e-34, 1.1081733013189644e-34, 1.0301218730640122e-34, 9.658349652471433e-35, 9.128848887912485e-35, 8.692721757298585e-35, 8.333500328884616e-35, 8.037621237419293e-35, 7.793913261510094e-35, 7.593175277100355e-35, 7.427828635339181e-35, 7.291630809472818e-35, 7.179439470178078e-35, 7.08701804451517e-35, 7.01087536299111e-35, 6.948133263147342e-35, 6.89641703151062e-35, 6.853764365222531e-35, 6.818549134191002e-35, 6.789416632495484e-35, 6.765227219128606e-35, 6.745005250922378e-35, 4.171283382417822e-36, 4.023233391301154e-36, 3.890402224272792e-36, 3.76434350335463e-36, 3.635331010613135e-36, 3.49168934796591e-36, 3.319534713222747e-36, 3.103684830782071e-36, 2.8308377778152486e-36, 2.495636757891648e-36, 2.107830503186603e-36, 1.6950957424712865e-36, 1.2960888406812947e-36]
drift_hz_per_c = -492303.0303030303
vgb_v_per_c = 0.0013493817472727278

[track]
codes = [0, 1, 8, 16, 24, 30, 31]
offset_hz = [-114240000.0, -110020000.0, -66000000.0, 0.0, 66390000.0, 113280000.0, 119920000.0]
tau_s = 1.0038e-05

[[vgb_tables]]
band = 1
temperature_c = 125.0
codes = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]
vgb_v = [1.71, 1.71, 1.71, 1.71, 1.71, 1.71, 1.71, 1.6578126461307678, 1.5994269401999988, 1.5410412342692297, 1.4826555283384606, 1.4242698224076915, 1.3658841164769224, 1.3074984105461533, 1.249112704615384, 1.1907269986846152]
settle_codes = [0]
settle_s = [6.19225e-08]
