# Parameters of the antclk model at tt, measured by the model bench
# (benches/model.py) in `signoff sim signoff/antclk.toml model --corner tt --out build/sim/params_tt`
# and copied here by `python3 -m antclk.model copy`.

corner = "tt"
temperature_c = 27.0
vdd = 1.8
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
pump_up_a = [0.00018640481997048652, 0.00018666123273431714, 0.00018663062960628266, 0.00018700764995083016, 0.0001871947343692817, 0.00018666896483648295, 0.000185919533844203, 0.0001846783284727225, 0.00018265493655634049, 0.00018013968577409824, 0.00017623159604068092]
pump_down_a = [0.00019357289526100903, 0.00019781931014405598, 0.00020030583112892682, 0.00020144210124094542, 0.00020199996668752803, 0.00020211502784229853, 0.00020136196228651062, 0.00019983875628032196, 0.00019751068950322548, 0.00019144784252310865, 0.00018292628323123578]
hold_vctrl_v = 0.89142483793
r_ohm = 16007.853724814047
c1_f = 2.99198367262038e-11
c2_f = 9.86500767261883e-13
oscillator_input_f = 3.9757077167466945e-13
band = 6
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [5, 6, 7]
tuning_f_hz = [
  [4008244742.776209, 4012148708.297314, 4016318611.200223, 4021095021.472634, 4026301354.385228, 4031824490.453599, 4037918006.3323383, 4044253584.9240265, 4050810099.1178555, 4057743367.0133543, 4064715083.6004896, 4071888386.2968163, 4079073222.021242, 4086131493.6735396, 4093176071.304351, 4099976571.324049, 4106428828.6357965, 4112641178.4881754, 4118371515.6760654, 4123677364.040349, 4128501478.5177135],
  [3967289609.9455943, 3971068776.0550637, 3975148508.2806387, 3979777033.444553, 3984805861.0580993, 3989907031.3329563, 3995758674.5442452, 4002079872.237931, 4008687963.609791, 4015494151.1880107, 4022422560.483965, 4028938611.1723647, 4035891906.2389803, 4042751727.678242, 4049551393.4797907, 4056157545.9579453, 4062389083.170868, 4068409780.9335365, 4073946027.3337474, 4079098691.568757, 4083774861.684877],
  [3928382014.628765, 3932076274.082045, 3936062912.279446, 3940561504.327617, 3945455176.692376, 3950666980.933574, 3956353405.456991, 3962300323.914751, 3968470482.106877, 3974976286.1622005, 3981533951.3904195, 3988280983.472434, 3995036892.526948, 4001671721.103109, 4008267170.8185716, 4014671415.563221, 4020698680.398197, 4026535821.837391, 4031919435.7093444, 4036900846.1419845, 4041452363.3676167],
]
band_vctrl_v = 0.9
band_f_hz = [4301151845.638341, 4250831013.861208, 4200401138.3143682, 4155041235.6856737, 4104100462.803686, 4063246736.118787, 4020983768.494558, 3981337191.4904466, 3928611679.1396008, 3894993868.6639204, 3859043697.3764195, 3824807370.9993615, 3787460469.959974, 3755431865.6527667, 3722068825.896426, 3690603893.8592553]
drift_hz_per_c = -229000.0
divider_delay_s = 6.336451423720376e-10
reset_overlap_s = 3.8348335537837325e-10
lock_win_delay_s = 5e-10
vlo_v = 0.69460965029
vmid_v = 0.89530782424
vhi_v = 1.0960059982
itail_vgb_v = [1.6412031496000006, 1.4911963479428576, 1.3411895462857144, 1.1911827446285714, 1.0411759429714285, 0.8911691413142855, 0.7411623396571424, 0.5911555379999993]
vgb_v_per_c = 0.003860242536734693
vgb_low_v = 1.0218869702
vgb_high_v = 1.4051321821
vgb_settle_s = 4.7452499999999994e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [9.267719774109935e-15, 8.451252725062502e-15, 8.828656937655967e-15, 8.661074230466144e-15, 8.118373788050862e-15, 7.667258418004804e-15, 6.887298635010092e-15, 6.030925640529874e-15, 5.281361949278677e-15, 3.088394383967726e-15, 1.2202191082416108e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = [6.203740235119332e-19, 5.075428130871905e-19, 4.153798595064116e-19, 3.400804969142173e-19, 2.7854412865114186e-19, 2.2824320831976913e-19, 1.8711674454642341e-19, 1.5348371158059573e-19, 1.259726222823226e-19, 1.0346422887340755e-19, 8.504488988017712e-20, 6.996860609043423e-20, 5.762610462861056e-20, 4.751965513757199e-20, 3.924254919343173e-20, 3.24623746330273e-20, 2.6907379008136923e-20, 2.235534852189238e-20, 1.8624535736740087e-20, 1.5566256514222734e-20, 1.3058847197816097e-20, 1.1002730458644234e-20, 9.31638488923773e-21, 7.933051267960738e-21, 6.798039402674643e-21, 5.8665248455678595e-21, 5.1017462351858444e-21, 4.473532998581123e-21, 3.957110874032641e-21, 3.532148323596875e-21, 3.1820138285453425e-21, 2.8932002612123962e-21, 2.654839082546976e-21, 2.4582199103242497e-21, 2.2963057236185077e-21, 2.163333531402501e-21, 2.054572945444672e-21, 1.966188681599649e-21, 1.895083690476448e-21, 1.83865647317757e-21, 1.794474732536444e-21, 1.7598235552720672e-21, 1.7309723184987985e-21, 1.701997628774012e-21, 1.6633364692560803e-21, 1.6011625937572403e-21, 1.4998028510874255e-21, 1.3487523426466508e-21, 1.1514585773026661e-21, 9.283102832339403e-22, 7.089880147669519e-22, 5.192121427672486e-22, 3.7197162152814133e-22, 2.6747614667717993e-22, 1.9827101688364185e-22, 1.5449574059472466e-22, 1.270785585090411e-22, 1.0903106262798952e-22, 9.562769251073287e-23, 8.402155034065671e-23, 7.27055547284577e-23]
filter_noise_v2_hz = [2.486783104723195e-16, 2.486783091476784e-16, 2.48678307003022e-16, 2.486783036283403e-16, 2.486782982982373e-16, 2.486782898142264e-16, 2.4867827641011997e-16, 2.4867825515278466e-16, 2.486782214375186e-16, 2.486781680103379e-16, 2.486780833279544e-16, 2.4867794912927037e-16, 2.4867773642994977e-16, 2.486773993408212e-16, 2.4867686507015883e-16, 2.486760183122584e-16, 2.486746763326189e-16, 2.4867254945211785e-16, 2.4866917866934647e-16, 2.4866383648685774e-16, 2.4865537020375585e-16, 2.486419532088848e-16, 2.486206916997662e-16, 2.485870018796959e-16, 2.485336258325006e-16, 2.484490774666241e-16, 2.483151950767769e-16, 2.481033010760981e-16, 2.4776821148647733e-16, 2.472389804402996e-16, 2.4640482126380466e-16, 2.4509423657335653e-16, 2.430454188394116e-16, 2.398675083846013e-16, 2.349976346084445e-16, 2.276718259602684e-16, 2.169527525669143e-16, 2.018881143524697e-16, 1.8187284653821506e-16, 1.571762269049569e-16, 1.2934041470699687e-16, 1.0099326223163606e-16, 7.495661066907607e-17, 5.3213753108340005e-17, 3.645441630268826e-17, 2.4316688946230326e-17, 1.5917186839302065e-17, 1.0286036141970773e-17, 6.590654041825046e-18, 4.1994953147066565e-18, 2.66631923140011e-18, 1.6890169070063113e-18, 1.0683755362295368e-18, 6.751698640156267e-19, 4.2643065221052638e-19, 2.692299287090881e-19, 1.6994049916535762e-19, 1.072522544990776e-19, 6.76823702902377e-20, 4.270897838825276e-20, 2.694925165654901e-20]
reference_noise_s2_hz = [1.0735774786844008e-31, 8.846416898961126e-32, 7.289893338547622e-32, 6.007566999302435e-32, 4.951131925616983e-32, 4.080792949753871e-32, 3.3637661052963503e-32, 2.7730432861803793e-32, 2.2863745832070117e-32, 1.8854299397992662e-32, 1.555108525907181e-32, 1.2829698003133682e-32, 1.058764818713309e-32, 8.740501216220377e-33, 7.218696527021742e-33, 5.964927187591026e-33, 4.9319811747058105e-33, 4.0809629845427484e-33, 3.3798285544533775e-33, 2.802178300850719e-33, 2.3262627916047113e-33, 1.9341635909296382e-33, 1.6111184133512488e-33, 1.3449651619461184e-33, 1.1256839085584965e-33, 9.450195559109899e-34, 7.96170972707643e-34, 6.735348877488636e-34, 5.724948972443273e-34, 4.892476376804754e-34, 4.206595764020061e-34, 3.6414902603320196e-34, 3.175889384651787e-34, 2.7922681681890324e-34, 2.4761872859229168e-34, 2.2157493341406874e-34, 2.001150762050144e-34, 1.8243125541609528e-34, 1.6785757137760704e-34, 1.5584500150737464e-34, 1.4594064638056115e-34, 1.3777055043852556e-34, 1.310254288744351e-34, 1.2544873289629006e-34, 1.2082656438058781e-34, 1.169790160892458e-34, 1.1375258280738912e-34, 1.1101340100291945e-34, 1.996662412931557e-35, 1.7850551401151237e-35, 1.5886626003954074e-35, 1.3981709162388798e-35, 1.2065438163533203e-35, 1.0110623410109795e-35, 8.152155018647053e-36, 6.284405316055224e-36, 4.624669632501456e-36, 3.260611041724024e-36, 2.2187139440066876e-36, 1.4698459824120577e-36, 9.558161544712732e-37]
