# Parameters of the antclk model at ss, measured by the model bench
# (benches/model.py) and, for the [track] table, the oscillator bench (benches/osc.sp)
# in `signoff sim signoff/antclk.toml model --corner ss at commit 1fc6c46; signoff sim signoff/antclk.toml osc --corner tt,ss,ff at commit 1311be5`,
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
oscillator_input_f = 5.460632057351602e-13
band = 1
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [0, 1, 2]
tuning_f_hz = [
  [3997458609.9135313, 4002290730.8702426, 4007770583.12163, 4013584466.12255, 4020013544.0651674, 4026771948.6306953, 4033562290.649557, 4040669130.587446, 4047735600.6712265, 4054716854.6113086, 4061692045.38609, 4068387355.9707594, 4074988819.900303, 4081452079.217096, 4087477069.88472, 4093532737.3169303, 4099305015.605868, 4105013806.0753818, 4110734667.1246467, 4116215602.5402265, 4121743944.488251],
  [3949677405.0777626, 3954414876.427547, 3959716105.124427, 3965337154.521497, 3971541537.998533, 3978040657.3717027, 3984506941.2982497, 3991286081.1671567, 3998208403.548121, 4005143431.1913557, 4011970766.270953, 4018249740.2662344, 4024606182.0009875, 4030824923.2787747, 4036623805.4003377, 4042440714.1549892, 4048003617.263772, 4053497589.731834, 4058969056.1143823, 4064248052.6862726, 4069605283.4162025],
  [3903358645.002924, 3907895659.9142747, 3913047438.03, 3918499594.0421176, 3924482038.765407, 3930795925.1020336, 3937159568.058734, 3943770398.994877, 3950382659.424064, 3956871231.244225, 3963383471.796628, 3969619169.208701, 3975733014.748974, 3981705795.7845387, 3987295527.986516, 3992896886.6935263, 3998256460.222214, 4003518685.6525373, 4008815532.1669493, 4013906280.7509995, 4019013280.7883086],
]
band_vctrl_v = 0.9
band_f_hz = [4063997605.594341, 4014435358.840128, 3964408498.838491, 3919541022.2793074, 3869502913.715925, 3828588685.695329, 3786898472.3662996, 3747923593.8596554, 3698164844.0243497, 3663188132.551858, 3627386932.237665, 3593586329.4912972, 3557424334.6177864, 3525662876.1027284, 3493149297.285407, 3462450416.046315]
drift_hz_per_c = -229000.0
divider_delay_s = 8.277382890249413e-10
reset_overlap_s = 5.092976078757326e-10
lock_win_delay_s = 5.324191365820511e-10
vlo_v = 0.69362792167
vmid_v = 0.89391570183
vhi_v = 1.094203482
itail_vgb_v = [1.71, 1.70613075865, 1.6354408208692308, 1.5647508830884616, 1.4940609453076923, 1.423371007526923, 1.3526810697461538, 1.2819911319653845]
vgb_v_per_c = 0.0016218162927272729
vgb_low_v = 0.97069979208
vgb_high_v = 1.3348198752
vgb_settle_s = 5.91175e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [1.012117166678022e-14, 7.984532167292051e-15, 7.398757610971935e-15, 6.977711998452683e-15, 6.347427653890028e-15, 5.589277652953667e-15, 4.74294506668587e-15, 3.973895305425126e-15, 3.0452543319647093e-15, 1.3753948506748322e-15, -1.4113453595401615e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = [-59.79153294534052, -59.79153294534052, -59.79153294534052, -59.79153294534052, -59.79153294534052, -59.79153294534052, -59.79153294534052, -59.79153294534052, -59.79153294534052, -59.79153294534052, -59.79153294534052, -62.399219250643014, -65.1779606045049, -68.12877505063858, -71.22446019805054, -74.41099062437792, -77.61881964635273, -80.775030578276, -83.81811801211813, -86.70606795784322, -89.42369396063357, -91.97757639827853, -94.39168663599207, -96.69478698037561, -98.9172814336612, -101.08410908092037, -103.21785334358535, -105.33630811616881, -107.45745765895352, -109.59820396985842, -111.77836842856424, -114.01958646743108, -116.34490736262237, -118.77672258917202, -121.32798324457241, -123.9984562716534, -126.7601452158621, -129.56563598648253, -132.3478341526287, -135.04843396483756, -137.62657807743307, -140.07162738827986, -142.39481883135022, -144.6193080045834, -146.77047780053996, -148.86999462947364, -150.93466185976976, -152.9763423907225, -155.00300988094835, -157.02032873168895, -159.0314926447201, -159.0314926447201, -159.0314926447201, -159.0314926447201, -159.0314926447201, -159.0314926447201, -159.0314926447201, -159.0314926447201, -159.0314926447201, -159.0314926447201, -159.0314926447201]
pump_noise_a2_hz = [3.6300661359679236e-19, 2.9686255916640807e-19, 2.428827153598543e-19, 1.9881833089436916e-19, 1.62838679926564e-19, 1.3345290132141527e-19, 1.0944654067644212e-19, 8.98300120826777e-20, 7.37967266644412e-20, 6.068906364596173e-20, 4.997070589826412e-20, 4.1204142479173733e-20, 3.403236760968976e-20, 2.8163989049555e-20, 2.3361107142774886e-20, 1.9429445372549653e-20, 1.6210310777376603e-20, 1.3574042367458494e-20, 1.1414670642583648e-20, 9.64556309522711e-21, 8.195872190462993e-21, 7.007636061383002e-21, 6.033409906387631e-21, 5.2343295765014004e-21, 4.578529446002562e-21, 4.0398559242595285e-21, 3.596836983859525e-21, 3.2318838804404376e-21, 2.930700756720289e-21, 2.6818421417463642e-21, 2.476300313731342e-21, 2.307010156499546e-21, 2.168296463710713e-21, 2.0554292743668707e-21, 1.964405528461668e-21, 1.891911532852873e-21, 1.835345720754857e-21, 1.792816023699523e-21, 1.7630620024789236e-21, 1.7452236504689576e-21, 1.7382841586178398e-21, 1.739897743229454e-21, 1.7443457108262404e-21, 1.7399525570906793e-21, 1.707827829215039e-21, 1.6254086145010828e-21, 1.4767844218271352e-21, 1.2651479333863846e-21, 1.0167271671488848e-21, 7.701463426852318e-22, 5.584772705721004e-22, 3.975911136727469e-22, 2.8648976662949873e-22, 2.1473267305646137e-22, 1.6987466944807533e-22, 1.4161905454645176e-22, 1.2288673533750833e-22, 1.092311379290044e-22, 9.78920960180357e-23, 8.715155063415804e-23, 7.607615051055844e-23]
filter_noise_v2_hz = [3.950228290445963e-16, 3.9502282514906113e-16, 3.9502281902750435e-16, 3.950228092886653e-16, 3.9502279390527553e-16, 3.950227694588036e-16, 3.950227307817065e-16, 3.9502266944690745e-16, 3.950225722175451e-16, 3.9502241814520516e-16, 3.95022173919143e-16, 3.950217869100302e-16, 3.9502117352323527e-16, 3.9502020135125357e-16, 3.95018660554331e-16, 3.9501621862672234e-16, 3.950123484540432e-16, 3.9500621480004375e-16, 3.9499649403363947e-16, 3.9498108864941527e-16, 3.949566752067431e-16, 3.949179886967059e-16, 3.9485669020060415e-16, 3.9475957764739334e-16, 3.9460576239334545e-16, 3.943622270231976e-16, 3.939768646628147e-16, 3.933676467637175e-16, 3.924059514230943e-16, 3.90891361939052e-16, 3.885147032553373e-16, 3.8480658784037505e-16, 3.7907245158633786e-16, 3.703264364351146e-16, 3.5726246004741395e-16, 3.3834551125335886e-16, 3.121499908002477e-16, 2.780335430368409e-16, 2.3698309941272943e-16, 1.92044248310899e-16, 1.4766482573593197e-16, 1.08080204062839e-16, 7.58530221739717e-17, 5.1510257710771783e-17, 3.414386311454495e-17, 2.2253158274190757e-17, 1.433889343260079e-17, 9.170070940407976e-18, 5.835919737052731e-18, 3.702402281136116e-18, 2.344166146852893e-18, 1.4823151070958896e-18, 9.365745955906283e-19, 5.914561303589555e-19, 3.733899084939438e-19, 2.3567531634071977e-19, 1.4873381925644845e-19, 9.385773733455388e-20, 5.922542187690862e-20, 3.737078264606254e-20, 2.3580193033357297e-20]
reference_noise_s2_hz = [8.415497950947703e-33, 6.942275803621199e-33, 5.7290472328469226e-33, 4.729922376839598e-33, 3.907112264994532e-33, 3.2294985619416905e-33, 2.6714558754911938e-33, 2.2118820119640976e-33, 1.8333994599849663e-33, 1.5216978654175702e-33, 1.2649925957862271e-33, 1.0535788978003306e-33, 8.794647664199255e-34, 7.360686276159011e-34, 6.179703909684335e-34, 5.20706448682447e-34, 4.406008623584889e-34, 3.746263484260037e-34, 3.2028980141382133e-34, 2.755380232765648e-34, 2.386800917070687e-34, 2.0832343017932956e-34, 1.8332116107814482e-34, 1.6272875029133474e-34, 1.4576830319908763e-34, 1.3179916153686997e-34, 1.2029368905176216e-34, 1.1081733013189644e-34, 1.0301218730640122e-34, 9.658349652471433e-35, 9.128848887912485e-35, 8.692721757298585e-35, 8.333500328884616e-35, 8.037621237419293e-35, 7.793913261510094e-35, 7.593175277100355e-35, 7.427828635339181e-35, 7.291630809472818e-35, 7.179439470178078e-35, 7.08701804451517e-35, 7.01087536299111e-35, 6.948133263147342e-35, 6.89641703151062e-35, 6.853764365222531e-35, 6.818549134191002e-35, 6.789416632495484e-35, 6.765227219128606e-35, 6.745005250922378e-35, 4.171283382417822e-36, 4.023233391301154e-36, 3.890402224272792e-36, 3.76434350335463e-36, 3.635331010613135e-36, 3.49168934796591e-36, 3.319534713222747e-36, 3.103684830782071e-36, 2.8308377778152486e-36, 2.495636757891648e-36, 2.107830503186603e-36, 1.6950957424712865e-36, 1.2960888406812947e-36]

[track]
codes = [0, 4, 8, 12, 15]
offset_hz = [-61490000.0, -36510000.0, 0.0, 37710000.0, 63310000.0]
tau_s = 9.63958e-06
