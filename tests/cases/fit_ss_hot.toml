# Fitted by the model bench (benches/model.py) at ss_hot from its block runs on the schematic;
# make model-fit writes it here. Not measured by the bench: lockdet_window (the lock detector's sweep),
# vlow and vhigh (the pump's divider of vdd), bias_tau, bias_tau_fast and detector_tau (0, settled at once).
# The drift_* keys come from the held band at vmid at both ends of the junction range and
# the corner's temperature, or the range's middle where the corner sits at an end.
corner = "ss_hot"
f_ref = 75000000.0
n = 8
vdd = 1.71
vmid = 0.855
vlow = 0.5225
vhigh = 1.1875
icp = 0.00014648855
r = 7922.63697608
c1 = 6.2020050767e-11
c2 = 1.36252719076e-12
updn_mismatch = 0.00019728504378
reset_delay = 7.78889722339e-10
div_delay = 9.74835979204e-10
lockdet_window = 2.75e-10
band_vctrl = [0.45, 0.6, 0.75, 0.855, 0.9, 1.05, 1.2, 1.35]
band_freq = [
  [377127061.976, 390726529.567, 403424785.141, 412068258.378, 415586153.758, 428205885.088, 440243127.439, 452205137.404],
  [381226653.779, 394973955.539, 407810248.581, 416547681.428, 420103818.389, 432860733.582, 445028827.8, 457120871.812],
  [388770619.913, 402789962.408, 415880268.538, 424790603.508, 428417111.669, 441426469.169, 453835353.714, 466166683.121],
  [396821028.394, 411130674.291, 424492045.945, 433586890.321, 437288493.847, 450567240.64, 463233080.274, 475819758.809],
  [405975667.753, 420615436.396, 434285054.161, 443589716.098, 447376715.415, 460961802.167, 473919842.027, 486796894.546],
  [413692645.712, 428610694.018, 442540150.358, 452021679.72, 455880664.115, 469723982.637, 482928335.061, 496050160.699],
  [422089644.573, 437310494.575, 451522686.492, 461196668.856, 465133981.662, 479258287.363, 492730657.442, 506118825.631],
  [430426490.132, 445947972.659, 460440874.73, 470305931.425, 474321011.524, 488724291.507, 502462759.25, 516115362.002],
  [437828392.454, 453616792.794, 468358924.52, 478393627.34, 482477753.446, 497128721.883, 511103445.522, 524990827.579],
  [446399471.628, 462496951.123, 477527679.889, 487758825.503, 491922903.866, 506860684.699, 521108982.333, 535268228.557],
  [455214728.556, 471630092.427, 486957639.949, 497390824.73, 501637133.075, 516869897.178, 531399562.539, 545838417.95],
  [463699524.999, 480420856.608, 496034095.943, 506661745.98, 510987201.725, 526503890.961, 541304376.323, 556012359.118],
  [472148494.392, 489174501.791, 505072226.604, 515893520.769, 520297789.713, 536097205.21, 551167367.035, 566143340.823],
  [480070329.031, 497382003.369, 513546464.492, 524549321.245, 529027486.2, 545091988.547, 560415001.607, 575642246.318],
  [487471981.39, 505050564.527, 521464246.889, 532636744.038, 537183952.669, 553496135.104, 569055396.082, 584517412.169],
  [496061942.191, 513950285.369, 530653200.534, 542022573.229, 546649910.248, 563249536.911, 579082974.554, 594817453.71],
  [514601751.793, 533158653.568, 550485823.167, 562280114.581, 567080393.606, 584300414.401, 600725610.641, 617048149.922],
  [536453511.779, 555798403.416, 573861344.221, 586156461.807, 591160577.186, 609111819.28, 626234485.835, 643250136.264],
  [557618683.031, 577726805.657, 596502399.52, 609282607.171, 614484154.307, 633143642.511, 650941864.659, 668628848.479],
  [572396842.817, 593478535.817, 613637186.851, 627499346.081, 633139999.14, 652666185.783, 671536718.577, 689604606.422],
  [595925860.679, 617874140.45, 638861435.572, 653293414.494, 659165932.959, 679494765.528, 699140992.859, 717951581.612],
  [614707768.66, 637347796.512, 658996552.182, 673883386.511, 679940990.25, 700910530.478, 721175951.668, 740579397.303],
  [634149791.559, 657505879.891, 679839344.011, 695197020.24, 701446214.32, 723078980.721, 743985358.155, 764002497.408],
  [652192094.8, 676212691.161, 699181568.455, 714976188.534, 721403179.495, 743651423.4, 765152611.724, 785739261.999],
  [669871583.46, 694543325.189, 718134838.066, 734357615.446, 740958827.95, 763810172.659, 785894210.757, 807038919.698],
  [696629559.753, 722286812.581, 746820686.887, 763691482.041, 770556379.544, 794320519.712, 817286703.258, 839276036.205],
  [732681734.409, 759666808.813, 785470367.285, 803214264.714, 810434436.38, 835428425.21, 859583161.336, 882710492.607],
  [766681125.813, 794918416.647, 821919364.44, 840486650.368, 848041867.158, 874195678.008, 899471291.438, 923671824.28],
  [793651811.077, 822882447.2, 850833247.597, 870053702.631, 877874700.549, 904948563.004, 931113334.38, 956165205.454],
  [824965223.068, 855349149.512, 884402744.505, 904381539.681, 912511113.887, 940653171.485, 967850269.951, 993890558.805],
  [858728836.984, 890356296.043, 920598976.754, 941395450.431, 949857746.304, 979151582.839, 1007461785.6, 1034567833.63],
  [885172935.117, 917774344.968, 948948332.958, 970385222.989, 979108110.766, 1009304035.43, 1038486035.84, 1066426800.21],
]
count_divide = 2
duty_code = [
  [46.6663896559, 46.891690105, 47.1169905542, 47.3422910033, 47.5675914525, 47.7928919016, 48.0181923508, 48.2434927999, 48.468793249, 48.6641819609, 48.8595706728, 49.0549593847, 49.2503480965, 49.4457368084, 49.6411255203, 49.8365142322, 50.031902944, 50.2328787623, 50.4338545806, 50.6348303988, 50.8358062171, 51.0367820354, 51.2377578537, 51.4387336719, 51.6397094902, 51.8205503302, 52.0013911701, 52.1822320101, 52.3630728501, 52.54391369, 52.72475453, 52.90559537],
  [46.6663896559, 46.891690105, 47.1169905542, 47.3422910033, 47.5675914525, 47.7928919016, 48.0181923508, 48.2434927999, 48.468793249, 48.6641819609, 48.8595706728, 49.0549593847, 49.2503480965, 49.4457368084, 49.6411255203, 49.8365142322, 50.031902944, 50.2328787623, 50.4338545806, 50.6348303988, 50.8358062171, 51.0367820354, 51.2377578537, 51.4387336719, 51.6397094902, 51.8205503302, 52.0013911701, 52.1822320101, 52.3630728501, 52.54391369, 52.72475453, 52.90559537],
  [46.6663896559, 46.891690105, 47.1169905542, 47.3422910033, 47.5675914525, 47.7928919016, 48.0181923508, 48.2434927999, 48.468793249, 48.6641819609, 48.8595706728, 49.0549593847, 49.2503480965, 49.4457368084, 49.6411255203, 49.8365142322, 50.031902944, 50.2328787623, 50.4338545806, 50.6348303988, 50.8358062171, 51.0367820354, 51.2377578537, 51.4387336719, 51.6397094902, 51.8205503302, 52.0013911701, 52.1822320101, 52.3630728501, 52.54391369, 52.72475453, 52.90559537],
  [46.6663896559, 46.891690105, 47.1169905542, 47.3422910033, 47.5675914525, 47.7928919016, 48.0181923508, 48.2434927999, 48.468793249, 48.6641819609, 48.8595706728, 49.0549593847, 49.2503480965, 49.4457368084, 49.6411255203, 49.8365142322, 50.031902944, 50.2328787623, 50.4338545806, 50.6348303988, 50.8358062171, 51.0367820354, 51.2377578537, 51.4387336719, 51.6397094902, 51.8205503302, 52.0013911701, 52.1822320101, 52.3630728501, 52.54391369, 52.72475453, 52.90559537],
]
delay_code = [
  [-3.79304746934e-11, -3.56508818345e-11, -3.33712889755e-11, -3.10916961165e-11, -2.88121032575e-11, -2.65325103985e-11, -2.42529175395e-11, -2.19733246805e-11, -1.96937318215e-11, -1.72320153438e-11, -1.47702988662e-11, -1.23085823885e-11, -9.84686591077e-12, -7.38514943308e-12, -4.92343295539e-12, -2.46171647769e-12, 0.0, 2.03528478874e-12, 4.07056957747e-12, 6.10585436621e-12, 8.14113915494e-12, 1.01764239437e-11, 1.22117087324e-11, 1.42469935211e-11, 1.62822783099e-11, 1.85233522117e-11, 2.07644261134e-11, 2.30055000152e-11, 2.5246573917e-11, 2.74876478188e-11, 2.97287217205e-11, 3.19697956223e-11],
  [-3.79304746934e-11, -3.56508818345e-11, -3.33712889755e-11, -3.10916961165e-11, -2.88121032575e-11, -2.65325103985e-11, -2.42529175395e-11, -2.19733246805e-11, -1.96937318215e-11, -1.72320153438e-11, -1.47702988662e-11, -1.23085823885e-11, -9.84686591077e-12, -7.38514943308e-12, -4.92343295539e-12, -2.46171647769e-12, 0.0, 2.03528478874e-12, 4.07056957747e-12, 6.10585436621e-12, 8.14113915494e-12, 1.01764239437e-11, 1.22117087324e-11, 1.42469935211e-11, 1.62822783099e-11, 1.85233522117e-11, 2.07644261134e-11, 2.30055000152e-11, 2.5246573917e-11, 2.74876478188e-11, 2.97287217205e-11, 3.19697956223e-11],
  [-3.79304746934e-11, -3.56508818345e-11, -3.33712889755e-11, -3.10916961165e-11, -2.88121032575e-11, -2.65325103985e-11, -2.42529175395e-11, -2.19733246805e-11, -1.96937318215e-11, -1.72320153438e-11, -1.47702988662e-11, -1.23085823885e-11, -9.84686591077e-12, -7.38514943308e-12, -4.92343295539e-12, -2.46171647769e-12, 0.0, 2.03528478874e-12, 4.07056957747e-12, 6.10585436621e-12, 8.14113915494e-12, 1.01764239437e-11, 1.22117087324e-11, 1.42469935211e-11, 1.62822783099e-11, 1.85233522117e-11, 2.07644261134e-11, 2.30055000152e-11, 2.5246573917e-11, 2.74876478188e-11, 2.97287217205e-11, 3.19697956223e-11],
]
interval_uncal = [4.13519346465e-10, 4.12733861231e-10, 4.12756074108e-10, 4.13448726874e-10]
detector_gain = [0.0170950463462, 2049416810.76]
comparator_offset = 5.57995e-05
comparator_sigma = 0.000989630381084
bias_start = 1.16206639e-06
ring_start = 4.06727541969e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 0.0
source = "model bench at ss_hot (schematic)"
drift_band = 18
drift_temp = 125.0
drift_temps = [-40.0, 42.5, 125.0]
drift_freq = [605771640.75, 609619181.058, 604323176.927]
drift_per_c = -0.000197922924147
drift_per_c2 = -1.11149480351e-06
