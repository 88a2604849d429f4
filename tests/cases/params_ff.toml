# Parameters of the antclk model at ff, measured by the model bench
# (benches/model.py) in `signoff run signoff/antclk.toml (clean-clone .ci/run of 500a91f)`
# and copied here by `python3 -m antclk.model copy`.
# The [track] table is the plan's (-72, -36, 0, +32 and +60 MHz at codes 0, 4, 8, 12
# and 15, tau 5 us) until `make params` is run with the TRACK leaf in the oscillator.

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
oscillator_input_f = 4.630250079046353e-13
band = 12
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [11, 12, 13, 14]
tuning_f_hz = [
  [3992433888.837595, 3997320368.489606, 4002884115.559576, 4009020418.86133, 4015659430.793131, 4022508633.448215, 4029330705.1160927, 4036047478.2996564, 4042420698.386999, 4048441760.2327914, 4054055438.4811726, 4059392243.559401, 4064421676.729384, 4069285869.0395384, 4073936173.416894, 4078559351.378149, 4083229781.3806014, 4088088736.215328, 4093187976.3161955, 4098384978.318554, 4103677264.938096],
  [3957811344.0272994, 3962581644.8107347, 3968013888.053631, 3974036623.616047, 3980528930.0504255, 3988025285.034328, 3994052456.5559607, 4000270203.358036, 4006327427.8782783, 4012105162.086534, 4017583550.1605725, 4023322074.4480996, 4028216899.5955, 4032881661.8263254, 4037347346.457858, 4041800746.238036, 4046296741.6554694, 4051061865.1555815, 4055983294.643114, 4061071371.163844, 4066258523.006361],
  [3925614708.664853, 3930262221.364887, 3935577381.4703608, 3941449688.764834, 3947825910.3866906, 3954433216.620172, 3960995359.4831886, 3967445311.2840714, 3973575796.2636433, 3979366620.61981, 3984730775.259089, 3989789538.1783032, 3994497540.880675, 3998990742.1704345, 4003282933.9475017, 4007554860.3948684, 4011912958.403315, 4016526706.7836037, 4021341502.7835436, 4026315064.0354786, 4031364254.164727],
  [3893451546.448024, 3897980319.718132, 3903173371.695229, 3908932088.5178676, 3915175730.297467, 3921633621.660541, 3928086561.403359, 3934432102.7098517, 3940442623.723085, 3946108768.8541913, 3951358944.177263, 3956266926.5848365, 3960821003.5460362, 3965150817.0555687, 3969247658.4199634, 3973342412.537984, 3977500441.0332513, 3981937804.7552056, 3986616380.0534472, 3991505369.824758, 3996449542.1299644],
]
band_vctrl_v = 0.9
band_f_hz = [4514270952.138819, 4466577006.103506, 4418551916.733134, 4374560390.605244, 4326442374.969756, 4286105796.458281, 4244800684.704621, 4205952497.557119, 4157646497.971637, 4123242784.575855, 4087415489.5853233, 4053369247.505971, 4016851963.911631, 3984741162.390468, 3951696315.5842123, 3920456405.59715]
drift_hz_per_c = -229000.0
divider_delay_s = 5.145881535969471e-10
reset_overlap_s = 3.0867213249445465e-10
lock_win_delay_s = 3.5022602080017967e-10
vlo_v = 0.69011723124
vmid_v = 0.88962043534
vhi_v = 1.0891236394
itail_vgb_v = [1.1555420511000003, 1.0645483433700003, 0.9735546356400001, 0.88256092791, 0.7915672201799999, 0.7005735124499999, 0.6095798047199997, 0.5185860969899996]
vgb_v_per_c = 0.003266643618787878
vgb_low_v = 1.0730647094
vgb_high_v = 1.4754388256
vgb_settle_s = 4.407e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [1.3311316293525468e-14, 1.2441547681034693e-14, 1.2212299122803031e-14, 1.2705775620036479e-14, 1.385362306162492e-14, 1.4374838407405236e-14, 1.3137587702240954e-14, 1.1388979525403558e-14, 1.0140158937720345e-14, 7.608220707992173e-15, 4.070146251907102e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = [9.670057749466962e-19, 7.91256799770576e-19, 6.476402703055837e-19, 5.302532173851873e-19, 4.342826696425697e-19, 3.558032819445498e-19, 2.9161275264761686e-19, 2.390979315619731e-19, 1.9612586104291106e-19, 1.6095508027979848e-19, 1.3216340222288837e-19, 1.0858908623672963e-19, 8.928290776130268e-20, 7.34690949918441e-20, 6.05134830572979e-20, 4.989754482411996e-20, 4.1197207964400155e-20, 3.406557135082896e-20, 2.821879923511805e-20, 2.3424605757211825e-20, 1.949285171065656e-20, 1.626786414132491e-20, 1.362216172718543e-20, 1.1451327764340501e-20, 9.669820426490786e-21, 8.207548381834022e-21, 7.007069992313452e-21, 6.021297507159786e-21, 5.2116089262327735e-21, 4.546296103219649e-21, 3.999306802437128e-21, 3.549254499584441e-21, 3.1786588661337837e-21, 2.873347339431096e-21, 2.621919234441041e-21, 2.41519933110894e-21, 2.2457085273107573e-21, 2.1072572579155146e-21, 1.994719603074752e-21, 1.9039351276143098e-21, 1.831616188003089e-21, 1.7751017079606637e-21, 1.731767616243631e-21, 1.697927054614683e-21, 1.6672105068592272e-21, 1.6288748320227282e-21, 1.5674634847631815e-21, 1.4661200460130734e-21, 1.3144763951386059e-21, 1.117266423389141e-21, 8.960747199298631e-22, 6.8064005830802615e-22, 4.956945491577658e-22, 3.530188450293608e-22, 2.5206409465650616e-22, 1.8522706678646949e-22, 1.4290608541144502e-22, 1.163594396769999e-22, 9.874279149482671e-23, 8.531904605214878e-23, 7.333329717697504e-23]
filter_noise_v2_hz = [1.6138793668848937e-16, 1.6138793620574345e-16, 1.6138793546891995e-16, 1.613879342747575e-16, 1.6138793239458664e-16, 1.6138792942188462e-16, 1.6138792469605125e-16, 1.6138791720077646e-16, 1.6138790533537685e-16, 1.6138788650826557e-16, 1.613878566796195e-16, 1.6138780942129383e-16, 1.6138773449399445e-16, 1.6138761573845253e-16, 1.613874275691906e-16, 1.613871293086873e-16, 1.6138665657435634e-16, 1.6138590740644821e-16, 1.613847200375681e-16, 1.6138283821433098e-16, 1.6137985581654563e-16, 1.6137512927149754e-16, 1.6136763877663062e-16, 1.61355768547776e-16, 1.6133695910210287e-16, 1.6130715708944515e-16, 1.6125994664689682e-16, 1.611851797296711e-16, 1.6106682403145724e-16, 1.6087959854208726e-16, 1.6058375608034718e-16, 1.6011709967137727e-16, 1.5938302928457288e-16, 1.582332940001687e-16, 1.5644468017780048e-16, 1.5369128866376064e-16, 1.4952059603144767e-16, 1.433550447313703e-16, 1.3456097282414249e-16, 1.2263756116579968e-16, 1.0753558983745024e-16, 8.997524046209771e-17, 7.14764306502502e-17, 5.390979932893033e-17, 3.8797529435407866e-17, 2.686278693449482e-17, 1.805854813919039e-17, 1.1884952353556207e-17, 7.7083895669993e-18, 4.950933252241172e-18, 3.1595981488402452e-18, 2.0080800187117782e-18, 1.2728575913814342e-18, 8.054632421477511e-19, 5.091507210140518e-19, 3.216268457774405e-19, 2.0308217890193176e-19, 1.281957243658095e-19, 8.090975191858145e-20, 5.106004907568377e-20, 3.222047497133278e-20]
reference_noise_s2_hz = [2.4474611772509224e-31, 2.01693556616085e-31, 1.6621765822613623e-31, 1.3698499358366938e-31, 1.1289681331002143e-31, 9.304774336112279e-32, 7.669175067101408e-32, 6.32140991212718e-32, 5.21082413831137e-32, 4.295677794654363e-32, 3.5415767412848134e-32, 2.920179820473161e-32, 2.408133567498483e-32, 1.9861944120888916e-32, 1.638505370877132e-32, 1.3520000396840484e-32, 1.1159114814375987e-32, 9.213675465756035e-33, 7.610574151350068e-33, 6.289568242267017e-33, 5.2010165367372376e-33, 4.30401357866651e-33, 3.564852318353022e-33, 2.95575732384687e-33, 2.453840931143938e-33, 2.0402430959221513e-33, 1.6994226181038934e-33, 1.4185730978205189e-33, 1.187141672632077e-33, 9.964324458627112e-34, 8.392797040927522e-34, 7.0977863770175625e-34, 6.030634478805096e-34, 5.1512449775603505e-34, 4.4265763662129945e-34, 3.8294003350786652e-34, 3.33727853177409e-34, 2.93171928010538e-34, 2.5974825475797747e-34, 2.322007024147963e-34, 2.094937743777144e-34, 1.9077364550829689e-34, 1.7533600322137722e-34, 1.625994757713991e-34, 1.5208363893644228e-34, 1.4339076423094295e-34, 1.3619061874107144e-34, 1.302077627897182e-34, 2.7088054624464255e-35, 2.2881500056026777e-35, 1.929825789223007e-35, 1.6196208441768903e-35, 1.3457946850586566e-35, 1.0995676975178566e-35, 8.760143740775288e-36, 6.74729065579981e-36, 4.9912415354099364e-36, 3.537471021598502e-36, 2.4085720339466758e-36, 1.586375290096265e-36, 1.0197428472395977e-36]

[track]
codes = [0, 4, 8, 12, 15]
offset_hz = [-72000000.0, -36000000.0, 0.0, 32000000.0, 60000000.0]
tau_s = 5e-06
