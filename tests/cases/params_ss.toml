# Parameters of the antclk model at ss, measured by the model bench
# (benches/model.py), with the [track] table from the oscillator bench (benches/osc.sp)
# and the drift and the VGB tables at -40 and 125 C from the osc_temp bench (benches/osc_temp.py), in
# `signoff sim -D model_run=params signoff/antclk.toml model --corner tt,ss,ff; signoff sim signoff/antclk.toml osc --corner tt,ss,ff; signoff sim signoff/antclk.toml osc_temp --corner tt,ss,ff`,
# and copied here by `python3 -m antclk.model copy`.
# Note: the table on band 2 at 125 C is left out, as the set's own is on band 1 there.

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
oscillator_input_f = 3.9879925507961996e-13
band = 1
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [0, 1, 2]
tuning_f_hz = [
  [4007606428.429067, 4012631988.6190124, 4018256073.3301487, 4024282677.0730743, 4030821857.4199967, 4037718229.4965687, 4044699546.3192787, 4051868303.264627, 4059053546.064927, 4066134624.4373317, 4073106914.856088, 4079875900.034537, 4086448908.669716, 4092902545.991175, 4098974313.939599, 4105003762.3029323, 4110843407.82979, 4116565225.4820123, 4122285110.516811, 4127831386.1491966, 4133338670.117823],
  [3959397184.0795875, 3964250840.0707273, 3969678687.522809, 3975555910.5254035, 3981896006.580534, 3988633155.4662714, 3995178315.507449, 4002059154.497746, 4009063263.1117167, 4016045430.514939, 4022911243.278601, 4029321714.575444, 4035623101.4662204, 4041789408.316075, 4047602628.2310734, 4053388397.7842317, 4058960808.612861, 4064465675.7484546, 4069978430.1067424, 4075335741.45942, 4080664210.591445],
  [3912529418.08363, 3917236972.1241226, 3922505463.088174, 3928196206.011957, 3934353669.009459, 3940868171.4016395, 3947452631.448978, 3954207968.3020215, 3960935665.8702927, 3967542009.4752755, 3974029967.9009147, 3980291274.9429355, 3986305802.5451007, 3992207014.1986594, 3997771623.4307346, 4003280285.9158015, 4008627740.577316, 4013937062.7498517, 4019212168.868649, 4024404184.7798753, 4029551872.375538],
]
band_vctrl_v = 0.9
band_f_hz = [4072060273.1900177, 4023544619.793266, 3973947508.066983, 3929231786.9152517, 3879150970.5743804, 3838062559.4522467, 3796213515.303912, 3757060597.1686435, 3706738597.605397, 3671515606.463016, 3635595410.3426476, 3601713624.5456653, 3565413733.178755, 3533503541.916941, 3500820013.0693064, 3469899423.5428133]
divider_delay_s = 8.347805566045434e-10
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
oscillator_noise_dbc_hz = [-48.58385055186253, -48.58385055186253, -48.58385055186253, -48.58385055186253, -48.58385055186253, -48.58385055186253, -48.58385055186253, -48.58385055186253, -48.58385055186253, -48.58385055186253, -48.58385055186253, -51.318625883702765, -54.09093219423671, -56.9017680461726, -59.736792276740076, -62.611753495781244, -65.47953937803581, -68.42852042253661, -71.35618295238459, -74.460570904507, -77.54475025088118, -80.86878020975008, -84.16737975689172, -87.63311372967868, -91.03069697268882, -94.41599012415824, -97.65272797416749, -100.73568864745388, -103.64831665177464, -106.42131446520877, -109.11570330037162, -111.78360249769636, -114.48235867051724, -117.23476844814975, -120.05631148043365, -122.928194795134, -125.82643290965207, -128.69968279139022, -131.5038460574339, -134.19182248956707, -136.74652573307844, -139.16515730707954, -141.4673983911964, -143.67613496092713, -145.81676968437387, -147.90936628853902, -149.9696903081577, -152.0088972339965, -154.0342285288594, -156.05146183415587, -158.062982847481, -158.062982847481, -158.062982847481, -158.062982847481, -158.062982847481, -158.062982847481, -158.062982847481, -158.062982847481, -158.062982847481, -158.062982847481, -158.062982847481]
pump_noise_a2_hz = [3.602137444214439e-19, 2.945711965231405e-19, 2.410018834675194e-19, 1.9727363167542687e-19, 1.6156925669347776e-19, 1.3240896180714674e-19, 1.0858733563512727e-19, 8.912218524981212e-20, 7.321296751204726e-20, 6.020700714095663e-20, 4.957203372518643e-20, 4.087384856465328e-20, 3.375815748959299e-20, 2.7935788191355013e-20, 2.3170658347214102e-20, 1.926997927179353e-20, 1.6076276475618718e-20, 1.3460887393847101e-20, 1.1318661180852037e-20, 9.5636371060007e-21, 8.12551951044591e-21, 6.946800689244943e-21, 5.980410662861374e-21, 5.187796027257781e-21, 4.5373504196549995e-21, 4.0031380041929845e-21, 3.5638698614257955e-21, 3.202108486644506e-21, 2.9036756333158612e-21, 2.6572058184241052e-21, 2.45373395331132e-21, 2.286211116524118e-21, 2.148970896624197e-21, 2.037300191322878e-21, 1.9472243181897427e-21, 1.875463429109914e-21, 1.8194470246500396e-21, 1.7773052790016816e-21, 1.7477878286743145e-21, 1.730031306132795e-21, 1.723003876611131e-21, 1.7243430060799734e-21, 1.728340884437341e-21, 1.7234207459022628e-21, 1.690951198439628e-21, 1.6087806776620436e-21, 1.461359267547035e-21, 1.2518793479146975e-21, 1.0061321166620783e-21, 7.621666434828959e-22, 5.526788189505602e-22, 3.934299881420522e-22, 2.8346418003891323e-22, 2.124370732662841e-22, 1.6801313897784686e-22, 1.399952449758132e-22, 1.2137520365454519e-22, 1.0774586096949542e-22, 9.636567900237078e-23, 8.552743925454451e-23, 7.431257461736887e-23]
filter_noise_v2_hz = [3.950228290445963e-16, 3.9502282514906113e-16, 3.9502281902750435e-16, 3.950228092886653e-16, 3.9502279390527553e-16, 3.950227694588036e-16, 3.950227307817065e-16, 3.9502266944690745e-16, 3.950225722175451e-16, 3.9502241814520516e-16, 3.95022173919143e-16, 3.950217869100302e-16, 3.9502117352323527e-16, 3.9502020135125357e-16, 3.95018660554331e-16, 3.9501621862672234e-16, 3.950123484540432e-16, 3.9500621480004375e-16, 3.9499649403363947e-16, 3.9498108864941527e-16, 3.949566752067431e-16, 3.949179886967059e-16, 3.9485669020060415e-16, 3.9475957764739334e-16, 3.9460576239334545e-16, 3.943622270231976e-16, 3.939768646628147e-16, 3.933676467637175e-16, 3.924059514230943e-16, 3.90891361939052e-16, 3.885147032553373e-16, 3.8480658784037505e-16, 3.7907245158633786e-16, 3.703264364351146e-16, 3.5726246004741395e-16, 3.3834551125335886e-16, 3.121499908002477e-16, 2.780335430368409e-16, 2.3698309941272943e-16, 1.92044248310899e-16, 1.4766482573593197e-16, 1.08080204062839e-16, 7.58530221739717e-17, 5.1510257710771783e-17, 3.414386311454495e-17, 2.2253158274190757e-17, 1.433889343260079e-17, 9.170070940407976e-18, 5.835919737052731e-18, 3.702402281136116e-18, 2.344166146852893e-18, 1.4823151070958896e-18, 9.365745955906283e-19, 5.914561303589555e-19, 3.733899084939438e-19, 2.3567531634071977e-19, 1.4873381925644845e-19, 9.385773733455388e-20, 5.922542187690862e-20, 3.737078264606254e-20, 2.3580193033357297e-20]
reference_noise_s2_hz = [8.415497950947703e-33, 6.942275803621199e-33, 5.7290472328469226e-33, 4.729922376839598e-33, 3.907112264994532e-33, 3.2294985619416905e-33, 2.6714558754911938e-33, 2.2118820119640976e-33, 1.8333994599849663e-33, 1.5216978654175702e-33, 1.2649925957862271e-33, 1.0535788978003306e-33, 8.794647664199255e-34, 7.360686276159011e-34, 6.179703909684335e-34, 5.20706448682447e-34, 4.406008623584889e-34, 3.746263484260037e-34, 3.2028980141382133e-34, 2.755380232765648e-34, 2.386800917070687e-34, 2.0832343017932956e-34, 1.8332116107814482e-34, 1.6272875029133474e-34, 1.4576830319908763e-34, 1.3179916153686997e-34, 1.2029368905176216e-34, 1.1081733013189644e-34, 1.0301218730640122e-34, 9.658349652471433e-35, 9.128848887912485e-35, 8.692721757298585e-35, 8.333500328884616e-35, 8.037621237419293e-35, 7.793913261510094e-35, 7.593175277100355e-35, 7.427828635339181e-35, 7.291630809472818e-35, 7.179439470178078e-35, 7.08701804451517e-35, 7.01087536299111e-35, 6.948133263147342e-35, 6.89641703151062e-35, 6.853764365222531e-35, 6.818549134191002e-35, 6.789416632495484e-35, 6.765227219128606e-35, 6.745005250922378e-35, 4.171283382417822e-36, 4.023233391301154e-36, 3.890402224272792e-36, 3.76434350335463e-36, 3.635331010613135e-36, 3.49168934796591e-36, 3.319534713222747e-36, 3.103684830782071e-36, 2.8308377778152486e-36, 2.495636757891648e-36, 2.107830503186603e-36, 1.6950957424712865e-36, 1.2960888406812947e-36]
drift_hz_per_c = -493030.30303030304
vgb_v_per_c = 0.0015492711660018358

[track]
codes = [0, 1, 8, 16, 24, 30, 31]
offset_hz = [-114240000.0, -110020000.0, -66000000.0, 0.0, 66390000.0, 113280000.0, 119920000.0]
tau_s = 1.0038e-05

[[vgb_tables]]
band = 2
temperature_c = -40.0
codes = [4, 5, 6]
vgb_v = [1.4639, 1.2004, 1.1023]
settle_codes = [4, 5, 6]
settle_s = [1.365e-07, 1.515e-07, 7.93e-08]

[[vgb_tables]]
band = 1
temperature_c = 125.0
codes = [9, 10]
vgb_v = [1.3341563576845457, 1.2522286771951918]
settle_codes = [9, 10]
settle_s = [1.2506911798097985e-07, 8.827409073876629e-08]
