# Fitted by the model bench (benches/model.py) at tt from its block runs on the schematic;
# make model-fit writes it here. Not measured by the bench: lockdet_window (the lock detector's sweep),
# vlow and vhigh (the pump's divider of vdd), bias_tau, bias_tau_fast and detector_tau (0, settled at once).
# The drift_* keys come from the held band at vmid at both ends of the junction range and
# the corner's temperature, or the range's middle where the corner sits at an end.
corner = "tt"
f_ref = 75000000.0
n = 8
vdd = 1.8
vmid = 0.9
vlow = 0.55
vhigh = 1.25
icp = 0.00015257695
r = 6690.74932638
c1 = 5.54426991906e-11
c2 = 1.22213648195e-12
updn_mismatch = 5.30879664327e-05
reset_delay = 5.84989489289e-10
div_delay = -8.42122022386e-10
lockdet_window = 2.55e-10
band_vctrl = [0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35]
band_freq = [
  [429550879.916, 444541806.807, 459137248.227, 474036885.633, 489503781.495, 504796164.201, 520252136.754],
  [435885924.286, 451097938.343, 465908634.284, 481028012.514, 496723015.164, 512240930.927, 527924849.171],
  [445559518.632, 461109132.15, 476248521.12, 491703442.948, 507746764.001, 523609068.086, 539641058.737],
  [455311890.598, 471201852.844, 486672611.578, 502465809.529, 518860285.541, 535069782.5, 551452680.11],
  [466538789.021, 482820559.598, 498672790.111, 514855410.418, 531654134.859, 548263319.109, 565050179.654],
  [475513368.967, 492108344.051, 508265516.218, 524759433.727, 541881307.067, 558809994.121, 575919775.344],
  [485839088.042, 502794421.135, 519302444.47, 536154525.534, 553648198.418, 570944490.0, 588425808.188],
  [495834232.126, 513138386.468, 529986028.569, 547184806.683, 565038376.054, 582690503.406, 600531463.909],
  [505113680.003, 522741678.46, 539904621.133, 557425271.265, 575612966.954, 593595450.674, 611770301.522],
  [515195959.954, 533175820.62, 550681342.794, 568551712.418, 587102442.108, 605443863.71, 623981492.17],
  [525714142.727, 544061078.207, 561923991.153, 580159200.233, 599088659.533, 617804537.536, 636720628.134],
  [538059289.972, 556837059.628, 575119440.632, 593782860.261, 613156832.925, 632312208.844, 651672498.874],
  [537269908.119, 558688163.636, 579630242.06, 601091695.107, 622261985.175, 644140468.178, 664599783.098],
  [548565609.494, 570434167.95, 591816538.041, 613729202.223, 635344581.94, 657683043.823, 678572500.666],
  [559155344.84, 581446062.91, 603241207.037, 625576882.269, 647609534.134, 670379226.841, 691671942.32],
  [568427638.53, 591087996.427, 613244562.436, 635950623.005, 658348635.267, 681495910.482, 703141716.231],
  [595599599.144, 619343166.776, 642558860.278, 666350315.259, 689818996.62, 714072757.178, 736753275.072],
  [618591866.489, 643252020.459, 667363922.474, 692073812.415, 716448468.522, 741638510.682, 765194577.404],
  [645317991.5, 671043581.976, 696197233.394, 721974708.674, 747402466.417, 773680838.786, 798254640.17],
  [669689733.239, 696386902.775, 722490532.815, 749241546.689, 775629635.234, 802900463.592, 828402344.386],
  [695823240.776, 723562222.134, 750684502.122, 778479429.003, 805897268.007, 834232294.251, 860729342.749],
  [717997600.659, 746620562.488, 774607170.027, 803287860.238, 831579445.611, 860817446.968, 888158898.26],
  [744439906.86, 774116990.764, 803134284.819, 832871223.119, 862204726.685, 892519500.699, 920867878.792],
  [764773105.552, 795260772.067, 825070627.617, 855619783.356, 885754485.18, 916897259.302, 946019928.509],
  [790606121.997, 822123621.262, 852940414.011, 884521479.524, 915674091.421, 947868826.956, 977975221.122],
  [823361370.84, 856184657.529, 888278207.043, 921167693.565, 953610975.401, 987139556.632, 1018493275.36],
  [865293430.093, 899788337.593, 933516343.943, 968080822.693, 1002176372.49, 1037412493.7, 1070362991.24],
  [910310871.628, 946600398.649, 982083126.0, 1018445843.76, 1054315236.24, 1091384539.09, 1126049307.23],
  [947305539.587, 985069858.402, 1021994589.53, 1059835073.53, 1097162183.7, 1135737968.12, 1171811498.51],
  [984882880.809, 1024145219.68, 1062534666.43, 1101876191.76, 1140683978.98, 1180789972.34, 1218294453.26],
  [1025535032.47, 1066417968.65, 1106391983.11, 1147357374.28, 1187766996.67, 1229528410.14, 1268580930.81],
  [1060991991.11, 1103288418.33, 1144644498.67, 1187026231.68, 1228832980.71, 1272038257.79, 1312440984.51],
]
count_divide = 2
duty_code = [
  [48.2720128923, 48.3861104936, 48.5002080949, 48.6143056962, 48.7284032976, 48.8425008989, 48.9565985002, 49.0706961015, 49.1847937029, 49.3568848919, 49.5289760809, 49.7010672699, 49.873158459, 50.045249648, 50.217340837, 50.389432026, 50.5615232151, 50.6840222643, 50.8065213136, 50.9290203628, 51.0515194121, 51.1740184613, 51.2965175105, 51.4190165598, 51.541515609, 51.6795369614, 51.8175583137, 51.9555796661, 52.0936010184, 52.2316223708, 52.3696437231, 52.5076650755],
  [48.2720128923, 48.3861104936, 48.5002080949, 48.6143056962, 48.7284032976, 48.8425008989, 48.9565985002, 49.0706961015, 49.1847937029, 49.3568848919, 49.5289760809, 49.7010672699, 49.873158459, 50.045249648, 50.217340837, 50.389432026, 50.5615232151, 50.6840222643, 50.8065213136, 50.9290203628, 51.0515194121, 51.1740184613, 51.2965175105, 51.4190165598, 51.541515609, 51.6795369614, 51.8175583137, 51.9555796661, 52.0936010184, 52.2316223708, 52.3696437231, 52.5076650755],
  [48.2720128923, 48.3861104936, 48.5002080949, 48.6143056962, 48.7284032976, 48.8425008989, 48.9565985002, 49.0706961015, 49.1847937029, 49.3568848919, 49.5289760809, 49.7010672699, 49.873158459, 50.045249648, 50.217340837, 50.389432026, 50.5615232151, 50.6840222643, 50.8065213136, 50.9290203628, 51.0515194121, 51.1740184613, 51.2965175105, 51.4190165598, 51.541515609, 51.6795369614, 51.8175583137, 51.9555796661, 52.0936010184, 52.2316223708, 52.3696437231, 52.5076650755],
  [48.2720128923, 48.3861104936, 48.5002080949, 48.6143056962, 48.7284032976, 48.8425008989, 48.9565985002, 49.0706961015, 49.1847937029, 49.3568848919, 49.5289760809, 49.7010672699, 49.873158459, 50.045249648, 50.217340837, 50.389432026, 50.5615232151, 50.6840222643, 50.8065213136, 50.9290203628, 51.0515194121, 51.1740184613, 51.2965175105, 51.4190165598, 51.541515609, 51.6795369614, 51.8175583137, 51.9555796661, 52.0936010184, 52.2316223708, 52.3696437231, 52.5076650755],
]
delay_code = [
  [-2.53223696878e-11, -2.35891034092e-11, -2.18558371306e-11, -2.0122570852e-11, -1.83893045734e-11, -1.66560382948e-11, -1.49227720163e-11, -1.31895057377e-11, -1.14562394591e-11, -1.00242095267e-11, -8.59217959432e-12, -7.16014966193e-12, -5.72811972954e-12, -4.29608979716e-12, -2.86405986477e-12, -1.43202993239e-12, 0.0, 1.81309106574e-12, 3.62618213148e-12, 5.43927319723e-12, 7.25236426297e-12, 9.06545532871e-12, 1.08785463945e-11, 1.26916374602e-11, 1.45047285259e-11, 1.62679195062e-11, 1.80311104865e-11, 1.97943014668e-11, 2.15574924471e-11, 2.33206834274e-11, 2.50838744077e-11, 2.6847065388e-11],
  [-2.53223696878e-11, -2.35891034092e-11, -2.18558371306e-11, -2.0122570852e-11, -1.83893045734e-11, -1.66560382948e-11, -1.49227720163e-11, -1.31895057377e-11, -1.14562394591e-11, -1.00242095267e-11, -8.59217959432e-12, -7.16014966193e-12, -5.72811972954e-12, -4.29608979716e-12, -2.86405986477e-12, -1.43202993239e-12, 0.0, 1.81309106574e-12, 3.62618213148e-12, 5.43927319723e-12, 7.25236426297e-12, 9.06545532871e-12, 1.08785463945e-11, 1.26916374602e-11, 1.45047285259e-11, 1.62679195062e-11, 1.80311104865e-11, 1.97943014668e-11, 2.15574924471e-11, 2.33206834274e-11, 2.50838744077e-11, 2.6847065388e-11],
  [-2.53223696878e-11, -2.35891034092e-11, -2.18558371306e-11, -2.0122570852e-11, -1.83893045734e-11, -1.66560382948e-11, -1.49227720163e-11, -1.31895057377e-11, -1.14562394591e-11, -1.00242095267e-11, -8.59217959432e-12, -7.16014966193e-12, -5.72811972954e-12, -4.29608979716e-12, -2.86405986477e-12, -1.43202993239e-12, 0.0, 1.81309106574e-12, 3.62618213148e-12, 5.43927319723e-12, 7.25236426297e-12, 9.06545532871e-12, 1.08785463945e-11, 1.26916374602e-11, 1.45047285259e-11, 1.62679195062e-11, 1.80311104865e-11, 1.97943014668e-11, 2.15574924471e-11, 2.33206834274e-11, 2.50838744077e-11, 2.6847065388e-11],
]
interval_uncal = [4.25970650842e-10, 4.24181380348e-10, 4.24096611186e-10, 4.23799574125e-10]
detector_gain = [0.0179998449529, 2159931710.39]
comparator_offset = 5.5331e-05
comparator_sigma = 0.000796063066877
bias_start = 1.13057583e-06
ring_start = 2.74803938786e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 0.0
source = "model bench at tt (schematic)"
drift_band = 12
drift_temp = 27.0
drift_temps = [-40.0, 27.0, 125.0]
drift_freq = [607433620.793, 599976900.889, 596208708.821]
drift_per_c = -0.000136197738188
drift_per_c2 = 7.35820120327e-07
