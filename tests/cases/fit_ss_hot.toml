# Fitted by the model bench (benches/model.py) at ss_hot from its block runs on the schematic;
# make model-fit writes it here. Not measured by the bench: lockdet_window (the lock detector's sweep),
# vlow and vhigh (the pump's divider of vdd), bias_tau.
corner = "ss_hot"
f_ref = 75000000.0
n = 8
vdd = 1.71
vmid = 0.855
vlow = 0.5225
vhigh = 1.1875
icp = 3.927895e-05
r = 27781.1261128
c1 = 1.52615252742e-11
c2 = 2.74353935067e-13
updn_mismatch = 0.000196033753448
reset_delay = 7.64573195659e-10
div_delay = 9.63530227555e-10
lockdet_window = 2.8e-10
band_vctrl = [0.45, 0.6, 0.75, 0.855, 0.9, 1.05, 1.2, 1.35]
band_freq = [
  [550744219.029, 557752706.613, 569148126.215, 576008176.653, 580629668.955, 589690792.893, 600329391.686, 610504354.727],
  [565904727.113, 573172949.844, 583674589.109, 591632959.22, 596091872.021, 604468222.257, 615142198.839, 625571146.006],
  [581881918.822, 589465177.466, 599808053.175, 607669876.929, 611567309.49, 620871352.992, 631471426.63, 641864776.918],
  [600188556.564, 608010392.769, 618678666.591, 626787831.867, 630807881.893, 640404640.718, 651338204.197, 662058540.584],
  [619066765.183, 627134627.831, 638138459.365, 646502688.675, 650649184.535, 660547797.858, 671825263.416, 682882795.08],
  [631347746.99, 639575659.053, 650797783.448, 659327941.465, 663556695.077, 673651676.057, 685152862.798, 696429752.62],
  [648513556.244, 656965178.252, 668492422.682, 677254508.453, 681598238.286, 691967693.228, 703781587.473, 715365086.356],
  [661744781.232, 670368836.508, 682131264.248, 691072117.49, 695504469.783, 706085486.365, 718140412.26, 729960242.177],
  [686897650.402, 695849505.369, 708059022.099, 717339716.497, 721940542.166, 732923742.389, 745436875.108, 757705975.868],
  [693893153.647, 702936176.097, 715270036.991, 724645247.84, 729292929.239, 740387984.573, 753028553.541, 765422605.281],
  [709137536.721, 718379228.516, 730984056.344, 740565234.502, 745315022.451, 756653828.963, 769572103.042, 782238444.07],
  [723547609.508, 732977097.668, 745838062.672, 755613935.748, 760460242.054, 772029459.479, 785210240.139, 798133968.326],
  [741599078.128, 751263818.409, 764445645.929, 774465412.929, 779432627.583, 791290480.286, 804800102.401, 818046258.954],
  [752596488.389, 762404550.199, 775781855.262, 785950208.596, 790991083.667, 803024780.266, 816734740.894, 830177328.945],
  [767611573.976, 777615316.858, 791259513.121, 801630735.719, 806772181.51, 819045962.918, 833029451.573, 846740233.289],
  [780542527.473, 790714790.395, 804588832.681, 815134765.774, 820362822.813, 832843364.647, 847062414.942, 861004164.359],
  [813743880.692, 824348833.549, 838813025.586, 849807543.14, 855257982.128, 868269399.428, 883093274.822, 897628053.998],
  [809647005.944, 820198567.108, 834589937.727, 845529102.286, 850952100.495, 863898010.517, 878647253.631, 893108856.011],
  [823563684.731, 834296612.201, 848935349.983, 860062543.199, 865578755.023, 878747186.798, 893749948.393, 908460125.119],
  [835523738.855, 846412533.317, 861263859.511, 872552645.37, 878148965.379, 891508633.315, 906729269.791, 921653072.389],
  [852095151.753, 863199909.807, 878345790.718, 889858473.426, 895565788.402, 909190426.156, 924712942.088, 939932736.869],
  [860959471.688, 872179752.203, 887483195.252, 899115644.047, 904882332.047, 918648706.493, 934332702.686, 949710828.529],
  [876318743.803, 887739190.931, 903315643.052, 915155611.426, 921025175.499, 935037138.15, 951000932.375, 966653399.609],
  [887401912.365, 898966798.65, 914740252.656, 926729966.046, 932673764.944, 946862942.73, 963028637.717, 978879068.23],
  [909527161.99, 921380391.124, 937547118.575, 949835766.866, 955927760.209, 970470711.292, 987039459.317, 1003285082.5],
  [913531892.498, 925437312.474, 941675223.491, 954017979.813, 960136796.755, 974743781.769, 991385483.494, 1007702637.63],
  [927848330.145, 939940326.205, 956432710.045, 968968896.179, 975183604.312, 990019503.053, 1006922005.62, 1023494874.44],
  [938177752.817, 950404364.992, 967080352.983, 979756100.251, 986039994.634, 1001041056.43, 1018131728.86, 1034889097.84],
  [954168405.698, 966603412.829, 983563632.603, 996455430.053, 1002846429.48, 1018103175.0, 1035485147.25, 1052528135.1],
  [962510305.226, 975054026.479, 992162522.436, 1005167027.54, 1011613900.83, 1027004029.76, 1044537965.4, 1061729953.04],
  [975363321.076, 988074546.664, 1005411503.31, 1018589665.89, 1025122628.41, 1040718271.57, 1058486349.07, 1075907912.32],
  [985438711.854, 998281242.938, 1015797288.35, 1029111579.83, 1035712027.1, 1051468771.46, 1069420391.15, 1087021917.15],
]
count_divide = 2
duty_code = [
  [46.6716911027, 46.903385794, 47.1350804853, 47.3667751765, 47.5984698678, 47.8301645591, 48.0618592504, 48.2935539416, 48.5252486329, 48.7308062321, 48.9363638312, 49.1419214304, 49.3474790295, 49.5530366287, 49.7585942279, 49.964151827, 50.1697094262, 50.3456937857, 50.5216781453, 50.6976625049, 50.8736468645, 51.049631224, 51.2256155836, 51.4015999432, 51.5775843028, 51.7726721615, 51.9677600202, 52.1628478789, 52.3579357375, 52.5530235962, 52.7481114549, 52.9431993136],
  [46.6716911027, 46.903385794, 47.1350804853, 47.3667751765, 47.5984698678, 47.8301645591, 48.0618592504, 48.2935539416, 48.5252486329, 48.7308062321, 48.9363638312, 49.1419214304, 49.3474790295, 49.5530366287, 49.7585942279, 49.964151827, 50.1697094262, 50.3456937857, 50.5216781453, 50.6976625049, 50.8736468645, 51.049631224, 51.2256155836, 51.4015999432, 51.5775843028, 51.7726721615, 51.9677600202, 52.1628478789, 52.3579357375, 52.5530235962, 52.7481114549, 52.9431993136],
  [46.6716911027, 46.903385794, 47.1350804853, 47.3667751765, 47.5984698678, 47.8301645591, 48.0618592504, 48.2935539416, 48.5252486329, 48.7308062321, 48.9363638312, 49.1419214304, 49.3474790295, 49.5530366287, 49.7585942279, 49.964151827, 50.1697094262, 50.3456937857, 50.5216781453, 50.6976625049, 50.8736468645, 51.049631224, 51.2256155836, 51.4015999432, 51.5775843028, 51.7726721615, 51.9677600202, 52.1628478789, 52.3579357375, 52.5530235962, 52.7481114549, 52.9431993136],
  [46.6716911027, 46.903385794, 47.1350804853, 47.3667751765, 47.5984698678, 47.8301645591, 48.0618592504, 48.2935539416, 48.5252486329, 48.7308062321, 48.9363638312, 49.1419214304, 49.3474790295, 49.5530366287, 49.7585942279, 49.964151827, 50.1697094262, 50.3456937857, 50.5216781453, 50.6976625049, 50.8736468645, 51.049631224, 51.2256155836, 51.4015999432, 51.5775843028, 51.7726721615, 51.9677600202, 52.1628478789, 52.3579357375, 52.5530235962, 52.7481114549, 52.9431993136],
]
delay_code = [
  [-3.69924725002e-11, -3.46496579726e-11, -3.23068434451e-11, -2.99640289175e-11, -2.762121439e-11, -2.52783998625e-11, -2.29355853349e-11, -2.05927708074e-11, -1.82499562798e-11, -1.59687117448e-11, -1.36874672099e-11, -1.14062226749e-11, -9.12497813991e-12, -6.84373360493e-12, -4.56248906996e-12, -2.28124453498e-12, 0.0, 2.13144366128e-12, 4.26288732256e-12, 6.39433098384e-12, 8.52577464511e-12, 1.06572183064e-11, 1.27886619677e-11, 1.49201056289e-11, 1.70515492902e-11, 1.92301250021e-11, 2.1408700714e-11, 2.35872764259e-11, 2.57658521378e-11, 2.79444278496e-11, 3.01230035615e-11, 3.23015792734e-11],
  [-3.69924725002e-11, -3.46496579726e-11, -3.23068434451e-11, -2.99640289175e-11, -2.762121439e-11, -2.52783998625e-11, -2.29355853349e-11, -2.05927708074e-11, -1.82499562798e-11, -1.59687117448e-11, -1.36874672099e-11, -1.14062226749e-11, -9.12497813991e-12, -6.84373360493e-12, -4.56248906996e-12, -2.28124453498e-12, 0.0, 2.13144366128e-12, 4.26288732256e-12, 6.39433098384e-12, 8.52577464511e-12, 1.06572183064e-11, 1.27886619677e-11, 1.49201056289e-11, 1.70515492902e-11, 1.92301250021e-11, 2.1408700714e-11, 2.35872764259e-11, 2.57658521378e-11, 2.79444278496e-11, 3.01230035615e-11, 3.23015792734e-11],
  [-3.69924725002e-11, -3.46496579726e-11, -3.23068434451e-11, -2.99640289175e-11, -2.762121439e-11, -2.52783998625e-11, -2.29355853349e-11, -2.05927708074e-11, -1.82499562798e-11, -1.59687117448e-11, -1.36874672099e-11, -1.14062226749e-11, -9.12497813991e-12, -6.84373360493e-12, -4.56248906996e-12, -2.28124453498e-12, 0.0, 2.13144366128e-12, 4.26288732256e-12, 6.39433098384e-12, 8.52577464511e-12, 1.06572183064e-11, 1.27886619677e-11, 1.49201056289e-11, 1.70515492902e-11, 1.92301250021e-11, 2.1408700714e-11, 2.35872764259e-11, 2.57658521378e-11, 2.79444278496e-11, 3.01230035615e-11, 3.23015792734e-11],
]
interval_uncal = [4.16592556153e-10, 4.17530017796e-10, 4.21950203979e-10, 4.25946948207e-10]
detector_gain = [0.0170947966223, 2049370317.6]
comparator_offset = 5.57995e-05
comparator_sigma = 0.000989730113562
bias_start = 8.10362965e-07
ring_start = 3.17336138804e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 0.0
source = "model bench at ss_hot (schematic)"
