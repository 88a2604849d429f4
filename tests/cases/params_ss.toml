# Parameters of the antclk model at ss, measured by the model bench
# (benches/model.py) in `signoff sim signoff/antclk.toml model --corner ss --out build/sim/params_ss`
# and copied here by `python3 -m antclk.model copy`.

corner = "ss"
temperature_c = 125.0
vdd = 1.71
f_ref = 125000000.0
ratio = 32
pump_vctrl_v = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
pump_up_a = [0.00015972240860371857, 0.0001604448828357631, 0.00016080712800279308, 0.00016093588448414696, 0.00016078310362178277, 0.00016039312766215195, 0.00015943052816267387, 0.0001578644826602985, 0.00015579692741260438, 0.00015302882511140914, 0.00014803262726171602]
pump_down_a = [0.00016241451055259547, 0.00016654517801957617, 0.0001682850508752143, 0.00016897070233216625, 0.00016902535189098993, 0.00016852576482204314, 0.00016739323199591044, 0.0001657595892694941, 0.00016352998444392423, 0.00015963818284768486, 0.00015293221418767638]
hold_vctrl_v = 0.90497078406
r_ohm = 19176.53646332069
c1_f = 3.34647787007846e-11
c2_f = 1.1097964463751828e-12
oscillator_input_f = 3.8412027396207235e-13
band = 1
tuning_vctrl_v = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
tuning_bands = [0, 1, 2]
tuning_f_hz = [
  [4010219690.5744157, 4014479195.4048934, 4018960749.711758, 4024033807.246786, 4029609441.660817, 4035445445.0318747, 4041834906.169281, 4048579479.86768, 4055418015.7693367, 4062689886.9148006, 4069969460.9049377, 4077362683.785667, 4084854210.04629, 4092112074.36344, 4099340762.894714, 4106377666.2169642, 4112891916.3287835, 4119239155.691544, 4125060862.533363, 4130433433.1952357, 4135409162.788215],
  [3962056925.497157, 3966175072.7446384, 3970515030.0030837, 3975412839.5961204, 3980796940.6326046, 3986481789.5632143, 3992417724.1332273, 3998896429.5668235, 4005733587.0096774, 4012791942.3039036, 4019984462.4186573, 4026845061.493617, 4034055780.79563, 4041045224.914281, 4047998420.6187067, 4054792012.34063, 4061084137.6149945, 4067187604.019784, 4072810659.822044, 4077967319.1124554, 4082760605.510391],
  [3914491123.403732, 3918489795.0997705, 3922725442.160027, 3927436305.224782, 3932622055.7331004, 3938063932.281626, 3944007708.4818115, 3950260644.4760685, 3956631395.882097, 3963388669.3465233, 3970148545.55807, 3977020314.7328463, 3983973298.6640434, 3990731714.545121, 3997440583.2816978, 4003970026.274137, 4010031049.942453, 4015898798.9498043, 4021346167.2373867, 4026315669.366845, 4030939475.1456323],
]
band_vctrl_v = 0.9
band_f_hz = [4071536231.305681, 4020554377.8703456, 3969189155.159738, 3923519497.147504, 3871173851.526076, 3830441850.613016, 3788149412.3989005, 3748579838.0560055, 3694536605.831741, 3661162580.4390306, 3625343189.123648, 3591362139.9311476, 3554052572.91727, 3522433602.773047, 3489417518.2068987, 3458374920.513983]
drift_hz_per_c = -229000.0
divider_delay_s = 8.172031300020296e-10
reset_overlap_s = 5.017209245958901e-10
lock_win_delay_s = 5e-10
vlo_v = 0.69362792167
vmid_v = 0.89391570183
vhi_v = 1.094203482
itail_vgb_v = [1.71, 1.71, 1.676175578807141, 1.5940389184142842, 1.5119022580214274, 1.4297655976285708, 1.347628937235714, 1.2654922768428571]
vgb_v_per_c = 0.001593264741818181
vgb_low_v = 0.97069979208
vgb_high_v = 1.3348198752
vgb_settle_s = 6.18225e-08
duty_mid_pct = 50.0
duty_pct_per_code = -0.05
comparator_offset_pct = 0.3
pump_charge_c = [1.0107598933536792e-14, 7.821781812004792e-15, 7.175794571993133e-15, 6.682227530893002e-15, 6.081596421393082e-15, 5.1752485866949735e-15, 4.260498367390524e-15, 3.5471826472064228e-15, 2.6830111780542718e-15, 1.08854088403643e-15, -1.5872482055633426e-15]
noise_frequency_hz = [1000.0, 1258.9254117941675, 1584.893192461114, 1995.2623149688789, 2511.88643150958, 3162.2776601683795, 3981.0717055349733, 5011.872336272725, 6309.57344480193, 7943.282347242814, 10000.0, 12589.254117941662, 15848.93192461114, 19952.62314968879, 25118.864315095823, 31622.776601683792, 39810.71705534969, 50118.72336272725, 63095.7344480193, 79432.82347242821, 100000.0, 125892.54117941661, 158489.3192461114, 199526.2314968883, 251188.6431509582, 316227.7660168379, 398107.1705534969, 501187.2336272725, 630957.3444801943, 794328.2347242822, 1000000.0, 1258925.411794166, 1584893.1924611141, 1995262.3149688828, 2511886.4315095823, 3162277.6601683795, 3981071.7055349695, 5011872.336272725, 6309573.444801942, 7943282.347242822, 10000000.0, 12589254.117941687, 15848931.924611142, 19952623.149688788, 25118864.315095823, 31622776.60168379, 39810717.055349775, 50118723.36272725, 63095734.44801943, 79432823.47242822, 100000000.0, 125892541.17941713, 158489319.2461111, 199526231.49688828, 251188643.1509582, 316227766.01683795, 398107170.55349857, 501187233.6272715, 630957344.4801943, 794328234.7242821, 1000000000.0]
oscillator_noise_dbc_hz = [-60.639087463422506, -60.639087463422506, -60.639087463422506, -60.639087463422506, -60.639087463422506, -60.639087463422506, -60.639087463422506, -60.639087463422506, -60.639087463422506, -60.639087463422506, -60.639087463422506, -63.449144171562246, -66.24928513384062, -69.02995726215994, -71.79717877742897, -74.53880048201876, -77.26272369986513, -79.95372553955745, -82.6224369991034, -85.25037693954653, -87.85183765952787, -90.40540846838459, -92.92978420117775, -95.40162207025394, -97.84416893433067, -100.23386855256909, -102.59781086462604, -104.91476570417822, -107.21434728137861, -109.48128282287698, -111.74665783480792, -114.00631638787652, -116.29176528769975, -118.61428628606649, -120.99932558877283, -123.46650861330079, -126.01413282333846, -128.64508123272168, -131.3134912016829, -133.99070192238955, -136.6138955704264, -139.1512574774647, -141.5782400117693, -143.89606440627531, -146.12200259290694, -148.27446432498482, -150.37656816054965, -152.44082412448333, -154.4789409251749, -156.50339120920975, -158.5187590760113, -158.5187590760113, -158.5187590760113, -158.5187590760113, -158.5187590760113, -158.5187590760113, -158.5187590760113, -158.5187590760113, -158.5187590760113, -158.5187590760113, -158.5187590760113]
pump_noise_a2_hz = [3.6129102653814364e-19, 2.954545104456416e-19, 2.4172650156056057e-19, 1.9786838222454793e-19, 1.6205770739061782e-19, 1.3281038456367024e-19, 1.0891749347365142e-19, 8.939397420655759e-20, 7.343694043272189e-20, 6.039180119443588e-20, 4.972471951791571e-20, 4.1000215414391846e-20, 3.3862946647705406e-20, 2.8022883615351675e-20, 2.3243242483455225e-20, 1.933066019779999e-20, 1.6127191766154262e-20, 1.3503789125051127e-20, 1.1354985513782694e-20, 9.594561207578366e-21, 8.15200803289726e-21, 6.96964363533419e-21, 6.000254111214531e-21, 5.205166953762411e-21, 4.552676679420573e-21, 4.01676448043803e-21, 3.57607190622696e-21, 3.213104074272226e-21, 2.91363778149513e-21, 2.6662760630788152e-21, 2.462035509717002e-21, 2.29385824395541e-21, 2.15607180244993e-21, 2.0439546493224043e-21, 1.9535199370518815e-21, 1.881473661284273e-21, 1.8252315716677877e-21, 1.7829120945588526e-21, 1.7532558014228956e-21, 1.7353931288858496e-21, 1.728288929902676e-21, 1.7295798720903225e-21, 1.733557815361401e-21, 1.7286398292359462e-21, 1.696170496875258e-21, 1.6139451138093098e-21, 1.466338010206891e-21, 1.2564772978044036e-21, 1.0101440672019219e-21, 7.654493399156268e-22, 5.552016892082377e-22, 3.9527735157506456e-22, 2.84791078613712e-22, 2.134095379949225e-22, 1.6876672348299826e-22, 1.4062370515500292e-22, 1.2193932859034113e-22, 1.0828648602357385e-22, 9.691202848262105e-23, 8.609967135184628e-23, 7.491996135687582e-23]
filter_noise_v2_hz = [3.950228290445963e-16, 3.9502282514906113e-16, 3.9502281902750435e-16, 3.950228092886653e-16, 3.9502279390527553e-16, 3.950227694588036e-16, 3.950227307817065e-16, 3.9502266944690745e-16, 3.950225722175451e-16, 3.9502241814520516e-16, 3.95022173919143e-16, 3.950217869100302e-16, 3.9502117352323527e-16, 3.9502020135125357e-16, 3.95018660554331e-16, 3.9501621862672234e-16, 3.950123484540432e-16, 3.9500621480004375e-16, 3.9499649403363947e-16, 3.9498108864941527e-16, 3.949566752067431e-16, 3.949179886967059e-16, 3.9485669020060415e-16, 3.9475957764739334e-16, 3.9460576239334545e-16, 3.943622270231976e-16, 3.939768646628147e-16, 3.933676467637175e-16, 3.924059514230943e-16, 3.90891361939052e-16, 3.885147032553373e-16, 3.8480658784037505e-16, 3.7907245158633786e-16, 3.703264364351146e-16, 3.5726246004741395e-16, 3.3834551125335886e-16, 3.121499908002477e-16, 2.780335430368409e-16, 2.3698309941272943e-16, 1.92044248310899e-16, 1.4766482573593197e-16, 1.08080204062839e-16, 7.58530221739717e-17, 5.1510257710771783e-17, 3.414386311454495e-17, 2.2253158274190757e-17, 1.433889343260079e-17, 9.170070940407976e-18, 5.835919737052731e-18, 3.702402281136116e-18, 2.344166146852893e-18, 1.4823151070958896e-18, 9.365745955906283e-19, 5.914561303589555e-19, 3.733899084939438e-19, 2.3567531634071977e-19, 1.4873381925644845e-19, 9.385773733455388e-20, 5.922542187690862e-20, 3.737078264606254e-20, 2.3580193033357297e-20]
reference_noise_s2_hz = [8.396769867011832e-33, 6.926837893677803e-33, 5.7163192082061064e-33, 4.719426306219148e-33, 3.898454516564607e-33, 3.222354934527487e-33, 2.6655593495554666e-33, 2.2070126621951554e-33, 1.8293761494232802e-33, 1.5183714029715674e-33, 1.2622401017569555e-33, 1.0512991629633994e-33, 8.775744299518103e-34, 7.344990291398762e-34, 6.166649778337541e-34, 5.196186407038898e-34, 4.39692293036913e-34, 3.7386541644552908e-34, 3.1965047761964603e-34, 2.749988680300643e-34, 2.382234456002895e-34, 2.079347473966789e-34, 1.8298846039102787e-34, 1.624421628470639e-34, 1.4551970006011806e-34, 1.3158184688089559e-34, 1.2010214750955805e-34, 1.1064701864829083e-34, 1.0285936370865903e-34, 9.644507833597925e-35, 9.116193701019844e-35, 8.681044051328335e-35, 8.322627821347759e-35, 8.027412015832367e-35, 7.784250428761642e-35, 7.58396254289512e-35, 7.418986684394257e-35, 7.283094310676758e-35, 7.171154613731757e-35, 7.078940514075833e-35, 7.002968667141432e-35, 6.940367363379938e-35, 6.888767216040099e-35, 6.846210327324296e-35, 6.8110742223033e-35, 6.782007247137043e-35, 6.757872338421548e-35, 6.737696074203807e-35, 4.1637949967861926e-36, 4.0160841853012936e-36, 3.883561184813558e-36, 3.7577997169620166e-36, 3.629096439175039e-36, 3.4858022059934166e-36, 3.314061354058904e-36, 3.0987158435714724e-36, 2.826472341732282e-36, 2.491952419216416e-36, 2.1048479645003337e-36, 1.6927633663098707e-36, 1.294306172234101e-36]
