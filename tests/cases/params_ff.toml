# Parameters of the antclk model at ff, measured by the model bench
# (benches/model.py) in `signoff sim signoff/antclk.toml model --corner ff --out build/sim/params_ff`
# and copied here by `python3 -m antclk.model copy`.

corner = "ff"
temperature_c = -40.0
vdd = 1.89
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
pump_up_a = [0.0002149830723937812, 0.00021583444760361775, 0.00021626499599578143, 0.00021615950029931375, 0.00021582177234777576, 0.00021552898148691563, 0.0002152927839026417, 0.00021426492875991046, 0.00021230592376783318, 0.00020980191848053446, 0.00020565052994084182]
pump_down_a = [0.00023064916188235434, 0.00023653317722331036, 0.0002403661742549978, 0.0002419677702214611, 0.00024251131717212878, 0.00024292508665937635, 0.00024291080472639255, 0.00024158562581085547, 0.00023927756505693544, 0.00023247308329822357, 0.00021859096452775777]
hold_vctrl_v = 0.88136577482
r_ohm = 13369.18174022462
c1_f = 2.6545541384010808e-11
c2_f = 8.700569203979475e-13
oscillator_input_f = 4.2172868324332313e-13
band = 13
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [12, 13, 14]
tuning_f_hz = [
  [3970051620.1133895, 3973639840.6746902, 3977600403.7078223, 3981990755.507776, 3986695577.886275, 3991803810.154589, 3997273153.9797373, 4003073834.2154474, 4009103860.1288896, 4015383625.7258296, 4021881731.0848436, 4028515001.929924, 4035137507.9282427, 4041762807.348298, 4048305939.3325996, 4054795150.725432, 4061010494.17632, 4067048874.0494385, 4072813723.870465, 4078202844.0860314, 4083091637.772585],
  [3936813585.500458, 3940306285.178455, 3944169140.677833, 3948439866.782648, 3953045918.8983774, 3958035841.280294, 3963383112.2509427, 3969067721.107879, 3974990842.3038754, 3981142975.542833, 3988272200.6493196, 3994137843.1624627, 4000366334.9371815, 4006639722.2536235, 4012846843.773028, 4018941577.645911, 4025666209.7986174, 4031575074.294968, 4037212450.5279455, 4042495588.2060924, 4047273420.625799],
  [3903797171.195333, 3907179458.7221704, 3910941152.9835563, 3915108820.416532, 3919593964.494479, 3924481384.4695435, 3929712235.164126, 3935282959.0340147, 3941030644.793973, 3947047355.8963885, 3953196752.328872, 3959488028.7662306, 3965796107.307671, 3972108695.444421, 3978352341.6282043, 3984500147.901204, 3990456570.2215276, 3996250382.1067996, 4001776788.63315, 4006945672.610477, 4011607477.070201],
]
band_vctrl_v = 0.9
band_f_hz = [4525499417.13246, 4476706378.380191, 4427799812.293281, 4382987944.895773, 4333963914.626345, 4293099226.772116, 4251097306.886761, 4211578976.6869, 4161160747.740062, 4127189406.898011, 4091083447.0807433, 4056509993.9394, 4019076293.0950294, 3986609582.022403, 3952918938.017904, 3921106494.5823655]
drift_hz_per_c = -229000.0
divider_delay_s = 5.133978603492947e-10
reset_overlap_s = 3.046572270853525e-10
lock_win_delay_s = 5e-10
vlo_v = 0.69011723124
vmid_v = 0.88962043534
vhi_v = 1.0891236394
itail_vgb_v = [1.129288599178, 1.044857072792, 0.9604255464059999, 0.8759940200199998, 0.7915624936339998, 0.7071309672479997, 0.6226994408619997, 0.5382679144759996]
vgb_v_per_c = 0.003452352875151515
vgb_low_v = 1.0730647094
vgb_high_v = 1.4754388256
vgb_settle_s = 4.3985e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [1.2938013146826926e-14, 1.233989544372292e-14, 1.2103260293762698e-14, 1.2265110335977314e-14, 1.2783561963865432e-14, 1.331461645884624e-14, 1.268900589214056e-14, 1.1204026923544469e-14, 1.0060722141891797e-14, 7.559222831504262e-15, 4.285605994860933e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = []
pump_noise_a2_hz = [1.5945219683332753e-18, 1.3072384494263885e-18, 1.0719800533316838e-18, 8.79288024717376e-19, 7.214308067166337e-19, 5.920871521716216e-19, 4.860876724592025e-19, 3.992039884091012e-19, 3.2797666814970814e-19, 2.6957477924143243e-19, 2.216812157503068e-19, 1.8239904571780658e-19, 1.5017500644905461e-19, 1.237369921249178e-19, 1.0204296220889142e-19, 8.42391740464313e-20, 6.96260299921517e-20, 5.763014445838588e-20, 4.778149289097504e-20, 3.969471388292765e-20, 3.3053806124082934e-20, 2.7599600845552684e-20, 2.311950375504171e-20, 1.9439092864502764e-20, 1.6415233987197363e-20, 1.3930437157752573e-20, 1.1888227803214818e-20, 1.0209348432253794e-20, 8.828642666025396e-21, 7.692506514254405e-21, 6.756822589064796e-21, 5.985316818667195e-21, 5.348275635912023e-21, 4.821513063155147e-21, 4.385409424801025e-21, 4.0238731559178116e-21, 3.723264262107279e-21, 3.4714706040526905e-21, 3.2572458396526975e-21, 3.069755071594901e-21, 2.8982902497162558e-21, 2.7323064251086852e-21, 2.562079828832333e-21, 2.380098774606984e-21, 2.182560486135263e-21, 1.969613583606055e-21, 1.743732923401651e-21, 1.5079272831140245e-21, 1.2662597645706739e-21, 1.026329033718057e-21, 8.001691305258815e-22, 6.011059826922228e-22, 4.386485243855894e-22, 3.1553109991901874e-22, 2.283069562816532e-22, 1.6991968125080096e-22, 1.3238127628727452e-22, 1.0856093481212791e-22, 9.287320339202114e-23, 8.127751182350315e-23, 7.114615131076212e-23]
filter_noise_v2_hz = [1.6138793668848937e-16, 1.6138793620574345e-16, 1.6138793546891995e-16, 1.613879342747575e-16, 1.6138793239458664e-16, 1.6138792942188462e-16, 1.6138792469605125e-16, 1.6138791720077646e-16, 1.6138790533537685e-16, 1.6138788650826557e-16, 1.613878566796195e-16, 1.6138780942129383e-16, 1.6138773449399445e-16, 1.6138761573845253e-16, 1.613874275691906e-16, 1.613871293086873e-16, 1.6138665657435634e-16, 1.6138590740644821e-16, 1.613847200375681e-16, 1.6138283821433098e-16, 1.6137985581654563e-16, 1.6137512927149754e-16, 1.6136763877663062e-16, 1.61355768547776e-16, 1.6133695910210287e-16, 1.6130715708944515e-16, 1.6125994664689682e-16, 1.611851797296711e-16, 1.6106682403145724e-16, 1.6087959854208726e-16, 1.6058375608034718e-16, 1.6011709967137727e-16, 1.5938302928457288e-16, 1.582332940001687e-16, 1.5644468017780048e-16, 1.5369128866376064e-16, 1.4952059603144767e-16, 1.433550447313703e-16, 1.3456097282414249e-16, 1.2263756116579968e-16, 1.0753558983745024e-16, 8.997524046209771e-17, 7.14764306502502e-17, 5.390979932893033e-17, 3.8797529435407866e-17, 2.686278693449482e-17, 1.805854813919039e-17, 1.1884952353556207e-17, 7.7083895669993e-18, 4.950933252241172e-18, 3.1595981488402452e-18, 2.0080800187117782e-18, 1.2728575913814342e-18, 8.054632421477511e-19, 5.091507210140518e-19, 3.216268457774405e-19, 2.0308217890193176e-19, 1.281957243658095e-19, 8.090975191858145e-20, 5.106004907568377e-20, 3.222047497133278e-20]
reference_noise_s2_hz = [2.4442153060140416e-31, 2.0142602214578344e-31, 1.6599714401685819e-31, 1.3680323140010591e-31, 1.1274698883060457e-31, 9.292424052710701e-32, 7.658994095257272e-32, 6.313016790860169e-32, 5.203904482700012e-32, 4.2899725031701993e-32, 3.536872273690102e-32, 2.9163001864133136e-32, 2.404933723807889e-32, 1.9835548206135936e-32, 1.6363275134844522e-32, 1.3502027223533487e-32, 1.1144277876414023e-32, 9.201423268516561e-33, 7.600452176982509e-33, 6.281201898176239e-33, 5.194097101634674e-33, 4.2982866179470994e-33, 3.560108139277917e-33, 2.9518231072420466e-33, 2.4505742472744934e-33, 2.0375265610156734e-33, 1.6971594900433406e-33, 1.4166836464341153e-33, 1.185560187723901e-33, 9.951047728895092e-34, 8.381612109635355e-34, 7.088325412273524e-34, 6.022594332478898e-34, 5.144375812035396e-34, 4.420672280656482e-34, 3.824291640466732e-34, 3.3328253848475912e-34, 2.9278064364676865e-34, 2.5940150392781922e-34, 2.3189065971551463e-34, 2.0921399240834693e-34, 1.9051881317248211e-34, 1.7510174680334299e-34, 1.6238219532878856e-34, 1.5188037386052208e-34, 1.431990831172134e-34, 1.3600852938467967e-34, 1.3003363907622623e-34, 2.7051405027351904e-35, 2.285043750917883e-35, 1.927194386887767e-35, 1.6173992313218012e-35, 1.3439333426176774e-35, 1.0980288443563393e-35, 8.747671225916959e-36, 6.737438578896773e-36, 4.9836819512393455e-36, 3.531831653623639e-36, 2.404465427636987e-36, 1.5834475170723618e-36, 1.0177096577952316e-36]
