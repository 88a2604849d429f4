# Parameters of the antclk model at ss, measured by the model bench
# (benches/model.py) in `signoff run signoff/antclk.toml (clean-clone .ci/run of 500a91f)`
# and copied here by `python3 -m antclk.model copy`.
# The [track] table is the plan's (-72, -36, 0, +32 and +60 MHz at codes 0, 4, 8, 12
# and 15, tau 5 us) until `make params` is run with the TRACK leaf in the oscillator.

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
oscillator_input_f = 4.345244815099931e-13
band = 1
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [0, 1, 2]
tuning_f_hz = [
  [3991692086.776447, 3996585235.55488, 4002093418.164555, 4007909793.2402153, 4014352320.055227, 4021123412.5805902, 4027909454.3135843, 4035006671.3386903, 4042015667.208817, 4048967675.7899814, 4055893045.0412908, 4062544452.1970515, 4069080509.5385184, 4075463511.6034493, 4081487065.219232, 4087521324.651472, 4093272442.951025, 4098978185.3442082, 4104697062.8000607, 4110165427.2939653, 4115704726.5681934],
  [3944109091.0128465, 3948870456.4881134, 3954204771.6155367, 3959847044.2863665, 3966071599.918537, 3972622079.7103624, 3979597897.69819, 3986000628.1504054, 3992632809.018538, 3999345471.9185796, 4006007230.1006937, 4012543797.7915797, 4018926560.585884, 4025102552.0454173, 4030878607.9304852, 4036682904.329152, 4042225248.4506097, 4047728624.9247994, 4053232658.445876, 4058490025.081754, 4063847321.987004],
  [3897897909.810136, 3902516033.645284, 3907689611.442821, 3913158069.644474, 3919195329.9295373, 3925508950.485014, 3931872087.2538567, 3938489045.7243614, 3945045806.496999, 3951545317.547146, 3957984236.4493556, 3964171080.0873933, 3970267141.928703, 3976218771.887279, 3981780353.0798078, 3987377112.191189, 3992710116.75346, 3997985867.9954596, 4003293038.9995646, 4008384938.808827, 4013488890.465849],
]
band_vctrl_v = 0.9
band_f_hz = [4057374214.5287614, 4007943315.4817743, 3958127477.784677, 3913371023.689392, 3863531581.1532135, 3822746626.354457, 3781207193.7164955, 3742296420.2266154, 3692146883.7748265, 3657466748.3728347, 3621881027.8371277, 3588222163.9578576, 3552275340.916927, 3520624653.9837213, 3488222593.0464425, 3457616372.6675916]
drift_hz_per_c = -229000.0
divider_delay_s = 8.192543450021811e-10
reset_overlap_s = 5.092976078757326e-10
lock_win_delay_s = 5.324191365820511e-10
vlo_v = 0.69362792167
vmid_v = 0.89391570183
vhi_v = 1.094203482
itail_vgb_v = [1.71, 1.71, 1.6784408240357127, 1.5974173988714273, 1.516393973707142, 1.4353705485428567, 1.3543471233785713, 1.273323698214286]
vgb_v_per_c = 0.0016431890666666665
vgb_low_v = 0.97069979208
vgb_high_v = 1.3348198752
vgb_settle_s = 6.13025e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [1.012117166678022e-14, 7.984532167292051e-15, 7.398757610971935e-15, 6.977711998452683e-15, 6.347427653890028e-15, 5.589277652953667e-15, 4.74294506668587e-15, 3.973895305425126e-15, 3.0452543319647093e-15, 1.3753948506748322e-15, -1.4113453595401615e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = [-59.437709689222956, -59.437709689222956, -59.437709689222956, -59.437709689222956, -59.437709689222956, -59.437709689222956, -59.437709689222956, -59.437709689222956, -59.437709689222956, -59.437709689222956, -59.437709689222956, -62.24637376073773, -65.04688014331953, -67.83600610841873, -70.6140571335048, -73.37665675674155, -76.12439227314542, -78.851490267525, -81.55913051924517, -84.24001470325598, -86.89641196812481, -89.51964430890442, -92.11375008461889, -94.66930575372658, -97.19287792989383, -99.67570654292082, -102.12754251709319, -104.5429811462755, -106.93510004813497, -109.30667611508726, -111.67402752832254, -114.05407468283337, -116.46148442192917, -118.93007233813556, -121.45303839491162, -124.06726557432991, -126.71352848604202, -129.40781017651537, -132.049255477012, -134.63300111845885, -137.09381673627843, -139.4414169433158, -141.68181889477805, -143.84126903215684, -145.94459458506736, -148.00984497994625, -150.05143037740024, -152.07716240356186, -154.09293741176788, -156.10302252549593, -158.1093926168432, -158.1093926168432, -158.1093926168432, -158.1093926168432, -158.1093926168432, -158.1093926168432, -158.1093926168432, -158.1093926168432, -158.1093926168432, -158.1093926168432, -158.1093926168432]
pump_noise_a2_hz = [3.6360843395205904e-19, 2.973583437962309e-19, 2.432913658536487e-19, 1.9915536945411933e-19, 1.6311685581339215e-19, 1.3368268804876888e-19, 1.0963654366181912e-19, 8.998730308026239e-20, 7.392711822605501e-20, 6.079733446789469e-20, 5.0060785900438715e-20, 4.127926466620178e-20, 3.409519210506074e-20, 2.821670365405764e-20, 2.3405508547725693e-20, 1.9467006010634636e-20, 1.6242236061572666e-20, 1.360132060582964e-20, 1.1438114788544515e-20, 9.665843496750322e-21, 8.21354155757857e-21, 7.023148962898109e-21, 6.047138499738134e-21, 5.24657638822396e-21, 4.589537638265969e-21, 4.049817550650196e-21, 3.605900108616455e-21, 3.240159970588668e-21, 2.938274044344933e-21, 2.6887817084677155e-21, 2.482672875419706e-21, 2.3128887882515237e-21, 2.173761639704472e-21, 2.0605637179525675e-21, 1.9692880696424924e-21, 1.896614124386907e-21, 1.8399346212225647e-21, 1.7973562759624778e-21, 1.7676240794220568e-21, 1.749891204453738e-21, 1.743160731451933e-21, 1.7451065498125577e-21, 1.7500092365958046e-21, 1.746132392574281e-21, 1.7144202879453057e-21, 1.6320546373727379e-21, 1.4829211229326534e-21, 1.2702537538577097e-21, 1.020581110198283e-21, 7.728617038845625e-22, 5.603293616280582e-22, 3.9884828742454165e-22, 2.8735242708181673e-22, 2.1533908424883046e-22, 1.7031790527255333e-22, 1.4195951693480254e-22, 1.231629763178053e-22, 1.0947036202186178e-22, 9.812008388554651e-23, 8.740196894936849e-23, 7.639633651256211e-23]
filter_noise_v2_hz = [3.950228290445963e-16, 3.9502282514906113e-16, 3.9502281902750435e-16, 3.950228092886653e-16, 3.9502279390527553e-16, 3.950227694588036e-16, 3.950227307817065e-16, 3.9502266944690745e-16, 3.950225722175451e-16, 3.9502241814520516e-16, 3.95022173919143e-16, 3.950217869100302e-16, 3.9502117352323527e-16, 3.9502020135125357e-16, 3.95018660554331e-16, 3.9501621862672234e-16, 3.950123484540432e-16, 3.9500621480004375e-16, 3.9499649403363947e-16, 3.9498108864941527e-16, 3.949566752067431e-16, 3.949179886967059e-16, 3.9485669020060415e-16, 3.9475957764739334e-16, 3.9460576239334545e-16, 3.943622270231976e-16, 3.939768646628147e-16, 3.933676467637175e-16, 3.924059514230943e-16, 3.90891361939052e-16, 3.885147032553373e-16, 3.8480658784037505e-16, 3.7907245158633786e-16, 3.703264364351146e-16, 3.5726246004741395e-16, 3.3834551125335886e-16, 3.121499908002477e-16, 2.780335430368409e-16, 2.3698309941272943e-16, 1.92044248310899e-16, 1.4766482573593197e-16, 1.08080204062839e-16, 7.58530221739717e-17, 5.1510257710771783e-17, 3.414386311454495e-17, 2.2253158274190757e-17, 1.433889343260079e-17, 9.170070940407976e-18, 5.835919737052731e-18, 3.702402281136116e-18, 2.344166146852893e-18, 1.4823151070958896e-18, 9.365745955906283e-19, 5.914561303589555e-19, 3.733899084939438e-19, 2.3567531634071977e-19, 1.4873381925644845e-19, 9.385773733455388e-20, 5.922542187690862e-20, 3.737078264606254e-20, 2.3580193033357297e-20]
reference_noise_s2_hz = [8.415497950947703e-33, 6.942275803621199e-33, 5.7290472328469226e-33, 4.729922376839598e-33, 3.907112264994532e-33, 3.2294985619416905e-33, 2.6714558754911938e-33, 2.2118820119640976e-33, 1.8333994599849663e-33, 1.5216978654175702e-33, 1.2649925957862271e-33, 1.0535788978003306e-33, 8.794647664199255e-34, 7.360686276159011e-34, 6.179703909684335e-34, 5.20706448682447e-34, 4.406008623584889e-34, 3.746263484260037e-34, 3.2028980141382133e-34, 2.755380232765648e-34, 2.386800917070687e-34, 2.0832343017932956e-34, 1.8332116107814482e-34, 1.6272875029133474e-34, 1.4576830319908763e-34, 1.3179916153686997e-34, 1.2029368905176216e-34, 1.1081733013189644e-34, 1.0301218730640122e-34, 9.658349652471433e-35, 9.128848887912485e-35, 8.692721757298585e-35, 8.333500328884616e-35, 8.037621237419293e-35, 7.793913261510094e-35, 7.593175277100355e-35, 7.427828635339181e-35, 7.291630809472818e-35, 7.179439470178078e-35, 7.08701804451517e-35, 7.01087536299111e-35, 6.948133263147342e-35, 6.89641703151062e-35, 6.853764365222531e-35, 6.818549134191002e-35, 6.789416632495484e-35, 6.765227219128606e-35, 6.745005250922378e-35, 4.171283382417822e-36, 4.023233391301154e-36, 3.890402224272792e-36, 3.76434350335463e-36, 3.635331010613135e-36, 3.49168934796591e-36, 3.319534713222747e-36, 3.103684830782071e-36, 2.8308377778152486e-36, 2.495636757891648e-36, 2.107830503186603e-36, 1.6950957424712865e-36, 1.2960888406812947e-36]

[track]
codes = [0, 4, 8, 12, 15]
offset_hz = [-72000000.0, -36000000.0, 0.0, 32000000.0, 60000000.0]
tau_s = 5e-06
