# Parameters of the antclk model at ff, measured by the model bench
# (benches/model.py), with the [track] table from the oscillator bench (benches/osc.sp)
# and the drift from the osc_temp bench (benches/osc_temp.py), in
# `signoff sim signoff/antclk.toml model, osc and osc_temp --corner tt, ss and ff, one run a corner, at commit b7ce31a`,
# and copied here by `python3 -m antclk.model copy`.
# Not remade with the VGB tables: its one table is the earlier straight line at every code
# with its one settling time, because osc_temp at ff did not finish in make params.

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
oscillator_input_f = 4.467525878913682e-13
band = 12
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [11, 12, 13]
tuning_f_hz = [
  [3960992758.5627656, 3965630185.4491158, 3970926247.808264, 3976776771.7367663, 3983127450.7212095, 3989720290.6078777, 3996315469.8082943, 4002845502.5961547, 4009169866.6856117, 4015153871.275618, 4020719149.270392, 4025951134.6086736, 4030728250.188833, 4035267444.6890335, 4039518209.092017, 4043707511.2077713, 4048084687.908409, 4052674940.9294443, 4057486597.617235, 4062537169.276175, 4067580511.7139716],
  [3927278149.7559943, 3931749985.8265586, 3936910947.970224, 3942620553.694796, 3948823708.645287, 3955263217.396446, 3961703082.83815, 3968063976.1212006, 3974221192.548486, 3980685418.395645, 3985230518.2302303, 3989886242.4514875, 3994419660.4387016, 3998812259.8032036, 4003148599.619432, 4007057690.730768, 4011208419.876681, 4015582640.027233, 4020226924.729299, 4025143031.031533, 4030012370.0960755],
  [3895558073.7777667, 3899895519.227816, 3904905623.169967, 3910474492.6161275, 3916534520.8819866, 3922832933.1316805, 3929133397.9660482, 3935352287.83392, 3941370258.513047, 3946989302.111811, 3952178813.527855, 3957023334.9100513, 3961315407.478913, 3965356848.879807, 3969109002.639709, 3972770974.238179, 3976712435.9367247, 3980903318.8395534, 3985380458.0635195, 3990190680.5864244, 3994957585.553292],
]
band_vctrl_v = 0.9
band_f_hz = [4473928137.692255, 4427700299.153969, 4381228627.712816, 4338469831.85277, 4291916803.1159406, 4252669489.603487, 4212587026.2066207, 4174657477.676601, 4127696788.119162, 4094193753.1997705, 4059332701.5049496, 4025950903.134869, 3990374120.7264266, 3958863371.2158837, 3926501979.726952, 3895728676.7632294]
divider_delay_s = 5.255133092739317e-10
reset_overlap_s = 3.0867213249445465e-10
lock_win_delay_s = 3.5022602080017967e-10
vlo_v = 0.69011723124
vmid_v = 0.88962043534
vhi_v = 1.0891236394
vgb_low_v = 1.0730647094
vgb_high_v = 1.4205970641
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [1.3311316293525468e-14, 1.2441547681034693e-14, 1.2212299122803031e-14, 1.2705775620036479e-14, 1.385362306162492e-14, 1.4374838407405236e-14, 1.3137587702240954e-14, 1.1388979525403558e-14, 1.0140158937720345e-14, 7.608220707992173e-15, 4.070146251907102e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = [1.1315789607932895e-18, 9.278267890487733e-19, 7.609441057258798e-19, 6.242332936811462e-19, 5.122186240704193e-19, 4.204222958325191e-19, 3.451817331039993e-19, 2.8350049888435026e-19, 2.329266063106377e-19, 1.9145316647125043e-19, 1.5743725132938674e-19, 1.2953361531650158e-19, 1.0664054097191105e-19, 8.785557978172311e-20, 7.243937160125245e-20, 5.978606098738682e-20, 4.939910203376298e-20, 4.087146578247889e-20, 3.386944536822978e-20, 2.8119402056717696e-20, 2.3396915566730108e-20, 1.9517900442296398e-20, 1.6331330236673434e-20, 1.371327660069378e-20, 1.156202367949282e-20, 9.794061727797692e-21, 8.340799660135092e-21, 7.145866449476739e-21, 6.162897768720163e-21, 5.353729765105758e-21, 4.686946980004106e-21, 4.136750720165785e-21, 3.682108457766041e-21, 3.306091353792277e-21, 2.9952347612074283e-21, 2.738786841371037e-21, 2.527904712526591e-21, 2.3550127069536116e-21, 2.2134372742969553e-21, 2.0972259969460446e-21, 2.0009971457349355e-21, 1.9197443268553396e-21, 1.848593249001603e-21, 1.7824768158971506e-21, 1.715538652971526e-21, 1.640017976257096e-21, 1.5451133189775969e-21, 1.4181555402042066e-21, 1.2507984380524236e-21, 1.0478285598301907e-21, 8.296431408524493e-22, 6.2344980488947805e-22, 4.504265166462008e-22, 3.1912936318035947e-22, 2.2716030597221713e-22, 1.6646282133397728e-22, 1.2789585284653966e-22, 1.0363433231604264e-22, 8.778884488757622e-23, 7.619534259950897e-23, 6.616097529213484e-23]
filter_noise_v2_hz = [1.6138793668848937e-16, 1.6138793620574345e-16, 1.6138793546891995e-16, 1.613879342747575e-16, 1.6138793239458664e-16, 1.6138792942188462e-16, 1.6138792469605125e-16, 1.6138791720077646e-16, 1.6138790533537685e-16, 1.6138788650826557e-16, 1.613878566796195e-16, 1.6138780942129383e-16, 1.6138773449399445e-16, 1.6138761573845253e-16, 1.613874275691906e-16, 1.613871293086873e-16, 1.6138665657435634e-16, 1.6138590740644821e-16, 1.613847200375681e-16, 1.6138283821433098e-16, 1.6137985581654563e-16, 1.6137512927149754e-16, 1.6136763877663062e-16, 1.61355768547776e-16, 1.6133695910210287e-16, 1.6130715708944515e-16, 1.6125994664689682e-16, 1.611851797296711e-16, 1.6106682403145724e-16, 1.6087959854208726e-16, 1.6058375608034718e-16, 1.6011709967137727e-16, 1.5938302928457288e-16, 1.582332940001687e-16, 1.5644468017780048e-16, 1.5369128866376064e-16, 1.4952059603144767e-16, 1.433550447313703e-16, 1.3456097282414249e-16, 1.2263756116579968e-16, 1.0753558983745024e-16, 8.997524046209771e-17, 7.14764306502502e-17, 5.390979932893033e-17, 3.8797529435407866e-17, 2.686278693449482e-17, 1.805854813919039e-17, 1.1884952353556207e-17, 7.7083895669993e-18, 4.950933252241172e-18, 3.1595981488402452e-18, 2.0080800187117782e-18, 1.2728575913814342e-18, 8.054632421477511e-19, 5.091507210140518e-19, 3.216268457774405e-19, 2.0308217890193176e-19, 1.281957243658095e-19, 8.090975191858145e-20, 5.106004907568377e-20, 3.222047497133278e-20]
reference_noise_s2_hz = [2.4474611772509224e-31, 2.01693556616085e-31, 1.6621765822613623e-31, 1.3698499358366938e-31, 1.1289681331002143e-31, 9.304774336112279e-32, 7.669175067101408e-32, 6.32140991212718e-32, 5.21082413831137e-32, 4.295677794654363e-32, 3.5415767412848134e-32, 2.920179820473161e-32, 2.408133567498483e-32, 1.9861944120888916e-32, 1.638505370877132e-32, 1.3520000396840484e-32, 1.1159114814375987e-32, 9.213675465756035e-33, 7.610574151350068e-33, 6.289568242267017e-33, 5.2010165367372376e-33, 4.30401357866651e-33, 3.564852318353022e-33, 2.95575732384687e-33, 2.453840931143938e-33, 2.0402430959221513e-33, 1.6994226181038934e-33, 1.4185730978205189e-33, 1.187141672632077e-33, 9.964324458627112e-34, 8.392797040927522e-34, 7.0977863770175625e-34, 6.030634478805096e-34, 5.1512449775603505e-34, 4.4265763662129945e-34, 3.8294003350786652e-34, 3.33727853177409e-34, 2.93171928010538e-34, 2.5974825475797747e-34, 2.322007024147963e-34, 2.094937743777144e-34, 1.9077364550829689e-34, 1.7533600322137722e-34, 1.625994757713991e-34, 1.5208363893644228e-34, 1.4339076423094295e-34, 1.3619061874107144e-34, 1.302077627897182e-34, 2.7088054624464255e-35, 2.2881500056026777e-35, 1.929825789223007e-35, 1.6196208441768903e-35, 1.3457946850586566e-35, 1.0995676975178566e-35, 8.760143740775288e-36, 6.74729065579981e-36, 4.9912415354099364e-36, 3.537471021598502e-36, 2.4085720339466758e-36, 1.586375290096265e-36, 1.0197428472395977e-36]
drift_hz_per_c = -349151.51515151514
vgb_v_per_c = 0.0028737218672727277

[track]
codes = [0, 1, 8, 16, 24, 30, 31]
offset_hz = [-115130000.0, -109730000.0, -60380000.0, 0.0, 60120000.0, 108460000.0, 114220000.0]
tau_s = 5.925049999999999e-06

[[vgb_tables]]
band = 12
temperature_c = -40.0
codes = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]
vgb_v = [1.3141234061999996, 1.1951693682374995, 1.0762153302749995, 0.9572612923124996, 0.8383072543499996, 0.7193532163874996, 0.6003991784249996, 0.48144514046249964, 0.3624911024999996, 0.24353706453749968, 0.12458302657499964, 0.05, 0.05, 0.05, 0.05, 0.05]
settle_codes = [0]
settle_s = [1.0684e-07]
