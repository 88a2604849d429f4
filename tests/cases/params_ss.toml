# Parameters of the antclk model at ss, measured by the model bench
# (benches/model.py) in `signoff sim signoff/antclk.toml model --corner ss`
# and copied here by `python3 -m antclk.model copy` (make params).

corner = "ss"
temperature_c = 125.0
vdd = 1.71
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
pump_up_a = [0.0001615503354253581, 0.0001621608813312367, 0.00016253204083807555, 0.00016270945202490032, 0.00016266995881344503, 0.00016223670066380734, 0.0001612613218318342, 0.00015972210853084468, 0.00015765672877518993, 0.00015476099773810707, 0.0001494269256611336]
pump_down_a = [0.00016005555252142928, 0.00016414401002877059, 0.0001659290438753946, 0.00016664622028567648, 0.00016672923597752724, 0.0001661958121706363, 0.00016503079853412482, 0.00016337925706524722, 0.0001611683614320445, 0.00015735809165565615, 0.00015087582511671643]
hold_vctrl_v = 0.90497078406
r_ohm = 19176.53646332069
c1_f = 3.34647787007846e-11
c2_f = 1.1097964463751828e-12
oscillator_input_f = 3.3861807414360147e-13
band = 2
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [1, 2, 3]
tuning_f_hz = [
  [3978740081.032957, 3982034262.3813615, 3985755413.2320147, 3989896111.4204383, 3994487553.7274876, 3999507114.129723, 4004830272.1481013, 4010603258.558496, 4016544036.3004694, 4022699242.1446047, 4029075288.04586, 4035473311.735521, 4041939829.2750053, 4048415878.6054907, 4054749633.382558, 4061107361.7809863, 4067227306.3206444, 4073066646.452693, 4078758676.255746, 4084032003.4346395, 4088948317.425872],
  [3929705476.071743, 3932925219.1743636, 3936589920.768886, 3940633321.1393337, 3945107341.090527, 3950006767.0039563, 3955221611.069042, 3960865162.0566983, 3966638944.497581, 3972647114.4981017, 3978843175.140399, 3986124133.368656, 3991772209.602767, 3997746658.069299, 4003739274.5795755, 4009636969.361601, 4015345757.4138594, 4021558364.0011234, 4027048496.9151306, 4032133438.6155705, 4036864691.424759],
  [3884252309.4023066, 3887404073.371357, 3890999511.2817817, 3894968654.4447803, 3899377238.083963, 3904187146.930422, 3909305191.350269, 3914816203.009518, 3920462696.3735766, 3926324489.1165595, 3932384395.934533, 3938450531.9264603, 3944566544.3107576, 3950689505.619791, 3956693370.0618906, 3962726872.8859286, 3968450959.253396, 3973967629.381724, 3979298377.991304, 3984229475.787621, 3988784211.416485],
]
band_vctrl_v = 0.9
band_f_hz = [4079455096.5685444, 4029289817.892487, 3978110103.42239, 3932522978.532534, 3880889911.743824, 3839403686.35139, 3796641330.8717856, 3757167872.454935, 3706249048.2369213, 3670473771.437092, 3633952590.0405602, 3600014768.1269293, 3562512935.767361, 3530775441.8588705, 3497742767.9215055, 3466932673.9514394]
drift_hz_per_c = -229000.0
divider_delay_s = 8.087379572494465e-10
reset_overlap_s = 5.25402806868485e-10
lock_win_delay_s = 5e-10
vlo_v = 0.59123577852
vmid_v = 0.88685366778
vhi_v = 1.182471557
itail_vgb_v = [1.4998272942714268, 1.4753022966999985, 1.4507772991285701, 1.4262523015571418, 1.4017273039857137, 1.3772023064142853, 1.352677308842857, 1.3281523112714286]
vgb_low_v = 0.97069979208
vgb_high_v = 1.2666162855
vgb_settle_s = 4.6632500000000004e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [5.5167836831383015e-15, 3.1345869292651608e-15, 2.18908510369315e-15, 1.4339923599022438e-15, 7.479147249834027e-16, -9.88406839266228e-17, -7.906652618767646e-16, -1.2496063528787426e-15, -1.791490298211327e-15, -2.9342557525878788e-15, -5.012224619037374e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = [3.592346842706996e-19, 2.938000349897501e-19, 2.4039584181100507e-19, 1.9679870835975823e-19, 1.6119843165268978e-19, 1.3212076689306078e-19, 1.0836471678722321e-19, 8.895159713262015e-20, 7.308365322174302e-20, 6.01104253764836e-20, 4.950140349012026e-20, 4.082378759961956e-20, 3.372439523462724e-20, 2.791493772817915e-20, 2.316003438807765e-20, 1.9267452525013832e-20, 1.6080157478473138e-20, 1.346983486536893e-20, 1.1331610015368642e-20, 9.579740889123825e-21, 8.144102608705357e-21, 6.967316550423733e-21, 6.00240483413554e-21, 5.210873312170956e-21, 4.561145461841608e-21, 4.027289159768177e-21, 3.587999046679797e-21, 3.225814581351589e-21, 2.9265528012663405e-21, 2.678893730860941e-21, 2.4739891769561986e-21, 2.304968063908952e-21, 2.1663591064060608e-21, 2.0536052126221075e-21, 1.9628040488825613e-21, 1.890654271277315e-21, 1.8345041507004798e-21, 1.7923980706035365e-21, 1.763034352521647e-21, 1.745541869800644e-21, 1.738910189697404e-21, 1.7407875095812824e-21, 1.7453755165939998e-21, 1.740743515727609e-21, 1.7075060564080043e-21, 1.622586571410259e-21, 1.4702030713350662e-21, 1.2548183311170893e-21, 1.0043797150215832e-21, 7.58203737885429e-22, 5.4857130819542055e-22, 3.9003927178099546e-22, 2.8075532130687534e-22, 2.100588898070653e-22, 1.6562568884905928e-22, 1.3734473444598374e-22, 1.1827010930467844e-22, 1.04037525331831e-22, 9.198033719523801e-23, 8.055536154840367e-23, 6.910444284304452e-23]
filter_noise_v2_hz = [3.950228290445963e-16, 3.9502282514906113e-16, 3.9502281902750435e-16, 3.950228092886653e-16, 3.9502279390527553e-16, 3.950227694588036e-16, 3.950227307817065e-16, 3.9502266944690745e-16, 3.950225722175451e-16, 3.9502241814520516e-16, 3.95022173919143e-16, 3.950217869100302e-16, 3.9502117352323527e-16, 3.9502020135125357e-16, 3.95018660554331e-16, 3.9501621862672234e-16, 3.950123484540432e-16, 3.9500621480004375e-16, 3.9499649403363947e-16, 3.9498108864941527e-16, 3.949566752067431e-16, 3.949179886967059e-16, 3.9485669020060415e-16, 3.9475957764739334e-16, 3.9460576239334545e-16, 3.943622270231976e-16, 3.939768646628147e-16, 3.933676467637175e-16, 3.924059514230943e-16, 3.90891361939052e-16, 3.885147032553373e-16, 3.8480658784037505e-16, 3.7907245158633786e-16, 3.703264364351146e-16, 3.5726246004741395e-16, 3.3834551125335886e-16, 3.121499908002477e-16, 2.780335430368409e-16, 2.3698309941272943e-16, 1.92044248310899e-16, 1.4766482573593197e-16, 1.08080204062839e-16, 7.58530221739717e-17, 5.1510257710771783e-17, 3.414386311454495e-17, 2.2253158274190757e-17, 1.433889343260079e-17, 9.170070940407976e-18, 5.835919737052731e-18, 3.702402281136116e-18, 2.344166146852893e-18, 1.4823151070958896e-18, 9.365745955906283e-19, 5.914561303589555e-19, 3.733899084939438e-19, 2.3567531634071977e-19, 1.4873381925644845e-19, 9.385773733455388e-20, 5.922542187690862e-20, 3.737078264606254e-20, 2.3580193033357297e-20]
reference_noise_s2_hz = [1.1797568009185754e-30, 9.72179180013388e-31, 8.011401979915862e-31, 6.6020792940274856e-31, 5.440827113621188e-31, 4.4839781400340216e-31, 3.6955520359599948e-31, 3.045902198022875e-31, 2.5106007623871724e-31, 2.069519906213852e-31, 1.706074879394222e-31, 1.4066002967497427e-31, 1.159836232382736e-31, 9.565047787953128e-32, 7.889611509385184e-32, 6.509062084384243e-32, 5.371495841208595e-32, 4.4341451079674397e-32, 3.661770044305343e-32, 3.0253335651103785e-32, 2.500909516334667e-32, 2.0687830417512933e-32, 1.712709310067251e-32, 1.4193027228714058e-32, 1.1775336358607264e-32, 9.783136655841957e-33, 8.141539886025282e-33, 6.788837821430192e-33, 5.67418218715959e-33, 4.7556728947717826e-33, 3.9987826713329074e-33, 3.375058818023158e-33, 2.861053264332759e-33, 2.43744064503986e-33, 2.088291175792061e-33, 1.8004709007398645e-33, 1.5631466351261793e-33, 1.3673767996547973e-33, 1.2057725142295608e-33, 1.0722158850320199e-33, 9.61624548253379e-34, 8.697534108717011e-34, 7.930265151666267e-34, 7.283947248577175e-34, 6.732196942254069e-34, 6.251929912219634e-34, 5.823119014827172e-34, 5.42944517303725e-34, 1.7565788172041846e-34, 1.408313686827156e-34, 1.0867419163910864e-34, 8.0332238096607e-35, 5.690132803283211e-35, 3.882310701160005e-35, 2.572881649419999e-35, 1.6715970706525493e-35, 1.0738732897789678e-35, 6.871006644553357e-36, 4.403675398200053e-36, 2.8387383015923804e-36, 1.8446597564415557e-36]
