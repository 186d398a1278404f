# Fitted by the model bench (benches/model.py) at ff_cold from its block runs on the schematic;
# make model-fit writes it here. Not measured by the bench: lockdet_window (the lock detector's sweep),
# vlow and vhigh (the pump's divider of vdd), bias_tau, bias_tau_fast and detector_tau (0, settled at once).
# The drift_* keys come from the held band at vmid at both ends of the junction range and
# the corner's temperature, or the range's middle where the corner sits at an end.
corner = "ff_cold"
f_ref = 75000000.0
n = 8
vdd = 1.89
vmid = 0.945
vlow = 0.5775
vhigh = 1.3125
icp = 0.00015725885
r = 5649.16381041
c1 = 4.91860966305e-11
c2 = 1.08754919397e-12
updn_mismatch = 6.54971087479e-05
reset_delay = 4.60270887894e-10
div_delay = -9.43350960695e-10
lockdet_window = 2.6e-10
band_vctrl = [0.45, 0.6, 0.75, 0.9, 0.945, 1.05, 1.2, 1.35]
band_freq = [
  [513955238.955, 531308912.714, 548849299.109, 566668305.881, 571983085.873, 584399831.212, 603108999.048, 622106189.165],
  [522705218.388, 540354334.779, 558193342.549, 576315714.148, 581720977.148, 594349114.955, 613376802.423, 632697415.691],
  [536581552.51, 554699202.65, 573011785.245, 591615254.172, 597164011.502, 610127390.384, 629660208.736, 649493729.233],
  [542103759.932, 562172031.226, 581962322.66, 602180246.477, 607814295.312, 622005797.955, 642264960.597, 662465196.676],
  [557959531.044, 578614770.997, 598983900.568, 619793170.168, 625592006.993, 640198591.092, 661050305.694, 681841370.215],
  [568469575.303, 589513889.147, 610266703.272, 631467948.154, 637376015.179, 652257737.235, 673502226.637, 694684923.519],
  [582574135.174, 604140589.159, 625408310.892, 647135589.604, 653190244.396, 668441203.696, 690212799.888, 711921070.396],
  [594560869.008, 616571062.817, 638276377.818, 660450705.396, 666629937.527, 682194692.409, 704414249.32, 726569177.593],
  [604192086.732, 626558820.938, 648615737.643, 671149264.402, 677428593.146, 693245479.562, 715824968.317, 738338781.523],
  [620250891.882, 643212110.913, 665855277.811, 688987722.568, 695433949.422, 711671232.434, 734850860.811, 757963068.05],
  [633210299.9, 656651266.417, 679767535.478, 703383305.28, 709964218.412, 726540760.228, 750204699.495, 773799808.94],
  [645490211.252, 669385770.802, 692950336.006, 717024088.819, 723732626.264, 740630638.631, 764753495.065, 788806186.852],
  [660172279.089, 684611357.689, 708711913.275, 733333238.252, 740194365.466, 757476733.412, 782148278.901, 806748063.807],
  [671242145.423, 696091022.104, 720595699.368, 745629878.361, 752606053.969, 770178215.215, 795263456.825, 820275734.559],
  [684086430.431, 709410792.831, 734384369.524, 759897580.014, 767007245.435, 784915651.728, 810480901.924, 835971792.073],
  [696216201.461, 721989598.813, 747405990.556, 773371584.528, 780607313.864, 798833260.249, 824851816.661, 850794694.522],
  [735254280.76, 762472838.29, 789314372.272, 816735903.228, 824377352.763, 843625260.341, 871102723.435, 898500264.547],
  [766126667.741, 794488097.693, 822456673.361, 851029599.335, 858991903.563, 879048006.166, 907679212.796, 936227141.623],
  [799492486.036, 829089093.353, 858275737.067, 888093051.334, 896402124.324, 917331696.424, 947209829.546, 977001058.007],
  [832430803.459, 863246762.382, 893635867.598, 924681626.383, 933333025.147, 955124875.381, 986233958.699, 1017252556.97],
  [867711602.817, 899833630.255, 931510712.705, 963872279.581, 972890349.379, 995605800.582, 1028033375.87, 1060366631.09],
  [897278445.954, 930495015.569, 963251478.915, 996715750.156, 1006041106.22, 1029530575.17, 1063063104.02, 1096498098.9],
  [927404882.287, 961736709.796, 995592982.808, 1030180828.61, 1039819286.75, 1064097422.8, 1098755817.99, 1133313404.47],
  [958294945.715, 993770300.015, 1028754260.02, 1064494160.09, 1074453656.63, 1099540450.45, 1135353249.77, 1171061882.63],
  [990297488.263, 1026957552.49, 1063109812.16, 1100043256.74, 1110335353.61, 1136259928.32, 1173268706.64, 1210169839.83],
  [1040124881.84, 1078629518.5, 1116600800.13, 1155392572.43, 1166202522.13, 1193431506.88, 1232302403.39, 1271060238.55],
  [1100622220.19, 1141366422.58, 1181546248.11, 1222594286.96, 1234032981.54, 1262845700.25, 1303977465.45, 1344989593.24],
  [1157582582.98, 1200435414.92, 1242694661.89, 1285867054.72, 1297897734.61, 1328201594.31, 1371462046.56, 1414596669.83],
  [1211610324.16, 1256463222.24, 1300694831.0, 1345882204.79, 1358474391.45, 1390192620.3, 1435472163.5, 1480620004.91],
  [1261363979.73, 1308058720.51, 1354106659.32, 1401149610.74, 1414258883.89, 1447279592.42, 1494418498.12, 1541420293.82],
  [1312674877.73, 1361269109.16, 1409190227.42, 1458146834.32, 1471789378.26, 1506153332.87, 1555209797.35, 1604123574.35],
  [1366252930.3, 1416830580.72, 1466707644.23, 1517662460.82, 1531861837.95, 1567628389.49, 1618687139.44, 1669597377.99],
]
count_divide = 2
duty_code = [
  [48.9124259487, 49.0111338358, 49.1098417229, 49.2085496101, 49.3072574972, 49.4059653843, 49.5046732714, 49.6033811585, 49.7020890456, 49.8010314721, 49.8999738985, 49.9989163249, 50.0978587513, 50.1968011778, 50.2957436042, 50.3946860306, 50.493628457, 50.5681525397, 50.6426766224, 50.7172007051, 50.7917247878, 50.8662488706, 50.9407729533, 51.015297036, 51.0898211187, 51.2030765993, 51.31633208, 51.4295875607, 51.5428430414, 51.6560985221, 51.7693540027, 51.8826094834],
  [48.9124259487, 49.0111338358, 49.1098417229, 49.2085496101, 49.3072574972, 49.4059653843, 49.5046732714, 49.6033811585, 49.7020890456, 49.8010314721, 49.8999738985, 49.9989163249, 50.0978587513, 50.1968011778, 50.2957436042, 50.3946860306, 50.493628457, 50.5681525397, 50.6426766224, 50.7172007051, 50.7917247878, 50.8662488706, 50.9407729533, 51.015297036, 51.0898211187, 51.2030765993, 51.31633208, 51.4295875607, 51.5428430414, 51.6560985221, 51.7693540027, 51.8826094834],
  [48.9124259487, 49.0111338358, 49.1098417229, 49.2085496101, 49.3072574972, 49.4059653843, 49.5046732714, 49.6033811585, 49.7020890456, 49.8010314721, 49.8999738985, 49.9989163249, 50.0978587513, 50.1968011778, 50.2957436042, 50.3946860306, 50.493628457, 50.5681525397, 50.6426766224, 50.7172007051, 50.7917247878, 50.8662488706, 50.9407729533, 51.015297036, 51.0898211187, 51.2030765993, 51.31633208, 51.4295875607, 51.5428430414, 51.6560985221, 51.7693540027, 51.8826094834],
  [48.9124259487, 49.0111338358, 49.1098417229, 49.2085496101, 49.3072574972, 49.4059653843, 49.5046732714, 49.6033811585, 49.7020890456, 49.8010314721, 49.8999738985, 49.9989163249, 50.0978587513, 50.1968011778, 50.2957436042, 50.3946860306, 50.493628457, 50.5681525397, 50.6426766224, 50.7172007051, 50.7917247878, 50.8662488706, 50.9407729533, 51.015297036, 51.0898211187, 51.2030765993, 51.31633208, 51.4295875607, 51.5428430414, 51.6560985221, 51.7693540027, 51.8826094834],
]
delay_code = [
  [-1.85570847171e-11, -1.73656788636e-11, -1.617427301e-11, -1.49828671564e-11, -1.37914613029e-11, -1.26000554493e-11, -1.14086495957e-11, -1.02172437422e-11, -9.02583788861e-12, -7.89760815254e-12, -6.76937841646e-12, -5.64114868038e-12, -4.51291894431e-12, -3.38468920823e-12, -2.25645947215e-12, -1.12822973608e-12, 0.0, 1.14760832364e-12, 2.29521664729e-12, 3.44282497093e-12, 4.59043329458e-12, 5.73804161822e-12, 6.88564994187e-12, 8.03325826551e-12, 9.18086658916e-12, 1.01585499636e-11, 1.11362333381e-11, 1.21139167125e-11, 1.3091600087e-11, 1.40692834615e-11, 1.50469668359e-11, 1.60246502104e-11],
  [-1.85570847171e-11, -1.73656788636e-11, -1.617427301e-11, -1.49828671564e-11, -1.37914613029e-11, -1.26000554493e-11, -1.14086495957e-11, -1.02172437422e-11, -9.02583788861e-12, -7.89760815254e-12, -6.76937841646e-12, -5.64114868038e-12, -4.51291894431e-12, -3.38468920823e-12, -2.25645947215e-12, -1.12822973608e-12, 0.0, 1.14760832364e-12, 2.29521664729e-12, 3.44282497093e-12, 4.59043329458e-12, 5.73804161822e-12, 6.88564994187e-12, 8.03325826551e-12, 9.18086658916e-12, 1.01585499636e-11, 1.11362333381e-11, 1.21139167125e-11, 1.3091600087e-11, 1.40692834615e-11, 1.50469668359e-11, 1.60246502104e-11],
  [-1.85570847171e-11, -1.73656788636e-11, -1.617427301e-11, -1.49828671564e-11, -1.37914613029e-11, -1.26000554493e-11, -1.14086495957e-11, -1.02172437422e-11, -9.02583788861e-12, -7.89760815254e-12, -6.76937841646e-12, -5.64114868038e-12, -4.51291894431e-12, -3.38468920823e-12, -2.25645947215e-12, -1.12822973608e-12, 0.0, 1.14760832364e-12, 2.29521664729e-12, 3.44282497093e-12, 4.59043329458e-12, 5.73804161822e-12, 6.88564994187e-12, 8.03325826551e-12, 9.18086658916e-12, 1.01585499636e-11, 1.11362333381e-11, 1.21139167125e-11, 1.3091600087e-11, 1.40692834615e-11, 1.50469668359e-11, 1.60246502104e-11],
]
interval_uncal = [4.20255915975e-10, 4.22885393857e-10, 4.20480250107e-10, 4.23209971698e-10]
detector_gain = [0.0188999784357, 2267983139.95]
comparator_offset = 5.3616e-05
comparator_sigma = 0.000641879662349
bias_start = 1.23221244e-06
ring_start = 2.91731943928e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 0.0
source = "model bench at ff_cold (schematic)"
drift_band = 2
drift_temp = -40.0
drift_temps = [-40.0, 42.5, 125.0]
drift_freq = [593005500.126, 605714614.531, 615556181.941]
drift_per_c = 0.000289084914442
drift_per_c2 = -3.55233512262e-07
