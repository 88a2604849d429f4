# Parameters of the antclk model at ff, measured by the model bench
# (benches/model.py) and, for the [track] table, the oscillator bench (benches/osc.sp)
# in `signoff sim signoff/antclk.toml model --corner tt,ss,ff; signoff sim signoff/antclk.toml osc --corner tt,ss,ff (both at commit 1311be5)`,
# and copied here by `python3 -m antclk.model copy`.

corner = "ff"
temperature_c = -40.0
vdd = 1.89
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
pump_up_a = [0.00021392252299985015, 0.0002151549898201689, 0.0002159680648595648, 0.00021550411774136949, 0.00021440797776036295, 0.00021398296099683247, 0.00021454550445910964, 0.00021412702502976566, 0.00021247791133112808, 0.00021016265475129917, 0.00020603939265703954]
pump_down_a = [0.00023077512221439614, 0.00023682272267711125, 0.00024067081366624445, 0.00024205638485366783, 0.00024262583033358406, 0.00024338550405257563, 0.00024336622486160076, 0.0002418209384138293, 0.0002393447669273299, 0.00023258978775358814, 0.0002185401287079635]
hold_vctrl_v = 0.88136577482
r_ohm = 13369.18174022462
c1_f = 2.6545541384010808e-11
c2_f = 8.700569203979475e-13
oscillator_input_f = 5.329386282748112e-13
band = 12
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [11, 12, 13]
tuning_f_hz = [
  [3975943970.9392366, 3980698704.1874228, 3986133250.4627976, 3992173512.4358993, 3998688332.8706813, 4005443498.771728, 4012175038.68775, 4018763583.5122337, 4025063831.3860273, 4031034948.735894, 4036571651.887328, 4041794976.8277965, 4046669168.831991, 4051355412.950824, 4055830246.314588, 4060258042.720104, 4064841503.552092, 4069702788.297381, 4074760302.9932866, 4080067085.1329403, 4085345759.496515],
  [3941652436.5127096, 3946258551.242641, 3951540924.510561, 3957450065.2023315, 3963793249.5707827, 3970400466.0133905, 3976976240.402429, 3984003680.64764, 3989369085.7624846, 3994842014.861382, 4000173058.9691987, 4005283766.7295675, 4010166568.6625543, 4014754258.0339437, 4018971733.6286864, 4023140768.325353, 4027500378.6797557, 4032151991.641667, 4037103141.9998236, 4042255917.725431, 4047408414.9138923],
  [3909427639.931759, 3913898848.584638, 3919038392.286633, 3924782280.6074677, 3930994085.1842422, 3937432151.663824, 3943882025.7504387, 3950163303.1126065, 3956157604.235167, 3961785411.8781404, 3966960076.0675545, 3971820174.1704097, 3976258266.525084, 3980450067.4162283, 3984438226.8055487, 3988378748.5929136, 3992545193.888364, 3997056509.720192, 4001788008.2803407, 4006810974.4843755, 4011840063.701044],
]
band_vctrl_v = 0.9
band_f_hz = [4494282901.957612, 4447236179.378269, 4400055213.503894, 4356580107.893581, 4309421581.038206, 4269479107.4230137, 4228756925.8289733, 4190165865.898297, 4142762472.356102, 4108533978.1678658, 4073042033.556697, 4039110318.476904, 4002993910.776161, 3970948147.6988444, 3938102550.8423815, 3906878181.407487]
drift_hz_per_c = -229000.0
divider_delay_s = 5.214968814857819e-10
reset_overlap_s = 3.0867213249445465e-10
lock_win_delay_s = 3.5022602080017967e-10
vlo_v = 0.69011723124
vmid_v = 0.88962043534
vhi_v = 1.0891236394
itail_vgb_v = [1.3503556650999997, 1.2277333046124996, 1.1051109441249998, 0.9824885836374997, 0.8598662231499998, 0.7372438626624997, 0.6146215021749998, 0.4919991416874998]
vgb_v_per_c = 0.0027234003248484857
vgb_low_v = 1.0730647094
vgb_high_v = 1.4754388256
vgb_settle_s = 5.85275e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [1.3311316293525468e-14, 1.2441547681034693e-14, 1.2212299122803031e-14, 1.2705775620036479e-14, 1.385362306162492e-14, 1.4374838407405236e-14, 1.3137587702240954e-14, 1.1388979525403558e-14, 1.0140158937720345e-14, 7.608220707992173e-15, 4.070146251907102e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = [1.753262856599127e-18, 1.434707781947129e-18, 1.1743892492698891e-18, 9.616097160584834e-19, 7.876468163976492e-19, 6.453866643506434e-19, 5.290256306920663e-19, 4.338277285379462e-19, 3.5592717632785675e-19, 2.9216767647713227e-19, 2.3997154144060774e-19, 1.972330924639117e-19, 1.6223180320768795e-19, 1.335615104916709e-19, 1.1007270331307677e-19, 9.082546053468291e-20, 7.505106175231814e-20, 6.21206642959494e-20, 5.151973880706818e-20, 4.282719919024917e-20, 3.5698360337503134e-20, 2.9851017960746015e-20, 2.5054075432767805e-20, 2.1118249100310638e-20, 1.788846979708692e-20, 1.5237668924561875e-20, 1.3061694613789654e-20, 1.1275150427316892e-20, 9.807987437146714e-21, 8.60271252041539e-21, 7.612102529310842e-21, 6.797334886601933e-21, 6.126456323558797e-21, 5.5731076796083e-21, 5.115411483026116e-21, 4.734940600831611e-21, 4.415737960150562e-21, 4.143406772454638e-21, 3.904300264104522e-21, 3.684871723288031e-21, 3.4713912999811254e-21, 3.250475763482877e-21, 3.0109705911070274e-21, 2.7471389583769627e-21, 2.4614989328456823e-21, 2.1642851998365775e-21, 1.86832121251622e-21, 1.5828768093157056e-21, 1.3118926996793465e-21, 1.0575371273877305e-21, 8.24682336469418e-22, 6.214456595083726e-22, 4.553623504692574e-22, 3.2913948227672697e-22, 2.3959378769894906e-22, 1.7963977611314365e-22, 1.4102512468394238e-22, 1.1623529090772651e-22, 9.93810701067291e-23, 8.641013764139386e-23, 7.489478802669198e-23]
filter_noise_v2_hz = [1.6138793668848937e-16, 1.6138793620574345e-16, 1.6138793546891995e-16, 1.613879342747575e-16, 1.6138793239458664e-16, 1.6138792942188462e-16, 1.6138792469605125e-16, 1.6138791720077646e-16, 1.6138790533537685e-16, 1.6138788650826557e-16, 1.613878566796195e-16, 1.6138780942129383e-16, 1.6138773449399445e-16, 1.6138761573845253e-16, 1.613874275691906e-16, 1.613871293086873e-16, 1.6138665657435634e-16, 1.6138590740644821e-16, 1.613847200375681e-16, 1.6138283821433098e-16, 1.6137985581654563e-16, 1.6137512927149754e-16, 1.6136763877663062e-16, 1.61355768547776e-16, 1.6133695910210287e-16, 1.6130715708944515e-16, 1.6125994664689682e-16, 1.611851797296711e-16, 1.6106682403145724e-16, 1.6087959854208726e-16, 1.6058375608034718e-16, 1.6011709967137727e-16, 1.5938302928457288e-16, 1.582332940001687e-16, 1.5644468017780048e-16, 1.5369128866376064e-16, 1.4952059603144767e-16, 1.433550447313703e-16, 1.3456097282414249e-16, 1.2263756116579968e-16, 1.0753558983745024e-16, 8.997524046209771e-17, 7.14764306502502e-17, 5.390979932893033e-17, 3.8797529435407866e-17, 2.686278693449482e-17, 1.805854813919039e-17, 1.1884952353556207e-17, 7.7083895669993e-18, 4.950933252241172e-18, 3.1595981488402452e-18, 2.0080800187117782e-18, 1.2728575913814342e-18, 8.054632421477511e-19, 5.091507210140518e-19, 3.216268457774405e-19, 2.0308217890193176e-19, 1.281957243658095e-19, 8.090975191858145e-20, 5.106004907568377e-20, 3.222047497133278e-20]
reference_noise_s2_hz = [2.4474611772509224e-31, 2.01693556616085e-31, 1.6621765822613623e-31, 1.3698499358366938e-31, 1.1289681331002143e-31, 9.304774336112279e-32, 7.669175067101408e-32, 6.32140991212718e-32, 5.21082413831137e-32, 4.295677794654363e-32, 3.5415767412848134e-32, 2.920179820473161e-32, 2.408133567498483e-32, 1.9861944120888916e-32, 1.638505370877132e-32, 1.3520000396840484e-32, 1.1159114814375987e-32, 9.213675465756035e-33, 7.610574151350068e-33, 6.289568242267017e-33, 5.2010165367372376e-33, 4.30401357866651e-33, 3.564852318353022e-33, 2.95575732384687e-33, 2.453840931143938e-33, 2.0402430959221513e-33, 1.6994226181038934e-33, 1.4185730978205189e-33, 1.187141672632077e-33, 9.964324458627112e-34, 8.392797040927522e-34, 7.0977863770175625e-34, 6.030634478805096e-34, 5.1512449775603505e-34, 4.4265763662129945e-34, 3.8294003350786652e-34, 3.33727853177409e-34, 2.93171928010538e-34, 2.5974825475797747e-34, 2.322007024147963e-34, 2.094937743777144e-34, 1.9077364550829689e-34, 1.7533600322137722e-34, 1.625994757713991e-34, 1.5208363893644228e-34, 1.4339076423094295e-34, 1.3619061874107144e-34, 1.302077627897182e-34, 2.7088054624464255e-35, 2.2881500056026777e-35, 1.929825789223007e-35, 1.6196208441768903e-35, 1.3457946850586566e-35, 1.0995676975178566e-35, 8.760143740775288e-36, 6.74729065579981e-36, 4.9912415354099364e-36, 3.537471021598502e-36, 2.4085720339466758e-36, 1.586375290096265e-36, 1.0197428472395977e-36]

[track]
codes = [0, 4, 8, 12, 15]
offset_hz = [-61070000.0, -33720000.0, 0.0, 33710000.0, 59120000.0]
tau_s = 5.6486599999999995e-06
