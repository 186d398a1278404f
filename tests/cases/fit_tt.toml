# Fitted by the model bench (benches/model.py) at tt from its block runs on the schematic;
# make model-fit writes it here. Not measured by the bench: lockdet_window (the lock detector's sweep),
# vlow and vhigh (the pump's divider of vdd), bias_tau, bias_tau_fast and detector_tau (0, settled at once).
corner = "tt"
f_ref = 75000000.0
n = 8
vdd = 1.8
vmid = 0.9
vlow = 0.55
vhigh = 1.25
icp = 4.8738372477e-05
r = 23384.8937722
c1 = 1.36256837874e-11
c2 = 2.4981994828e-13
updn_mismatch = 0.000102623164168
reset_delay = 5.73571530504e-10
div_delay = -8.53110755648e-10
lockdet_window = 2.8e-10
band_vctrl = [0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35]
band_freq = [
  [460924376.255, 470340183.71, 480417446.711, 490505283.145, 500931834.567, 511637508.601, 522566271.172],
  [473494164.068, 483166748.357, 493518826.629, 503881766.682, 514592658.758, 525590285.351, 536817084.289],
  [489509084.498, 499508823.121, 510211038.147, 520924482.33, 531997647.265, 543367244.894, 554973766.129],
  [505264128.893, 515585713.077, 526632383.146, 537690643.788, 549120202.936, 560855735.583, 572835817.315],
  [523531798.193, 534226556.08, 545672615.111, 557130683.767, 568973475.114, 581133302.337, 593546520.243],
  [536957294.114, 547926309.323, 559665892.108, 571417792.494, 583564281.434, 596035936.346, 608767479.914],
  [554864122.132, 566198939.745, 578330022.361, 590473833.354, 603025391.917, 615912960.314, 629069084.316],
  [565862757.882, 578764864.927, 591518375.878, 604655039.781, 618029874.344, 631278688.345, 644746036.423],
  [589615072.712, 603058750.843, 616347595.5, 630035676.107, 643971924.682, 657776862.933, 671809508.315],
  [598675457.013, 612325718.89, 625818768.027, 639717188.017, 653867589.475, 667884662.815, 682132942.371],
  [616195586.021, 630245320.343, 644133241.124, 658438395.862, 673002906.261, 687430186.717, 702095439.599],
  [630219559.554, 644589051.282, 658793046.761, 673423772.009, 688319755.585, 703075386.006, 718074404.859],
  [649534998.287, 664344896.907, 678984227.024, 694063365.643, 709415892.425, 724623764.404, 740082484.365],
  [661301693.683, 676379882.028, 691284411.925, 706636717.704, 722267364.228, 737750735.446, 753489498.898],
  [677692128.513, 693144031.406, 708417971.707, 724150786.065, 740168839.873, 756035968.14, 772164818.567],
  [690912517.858, 706665855.818, 722237759.499, 738277488.933, 754608022.256, 770784685.79, 787228177.148],
  [722395931.037, 738867115.085, 755148597.28, 771919223.052, 788993904.028, 805907703.695, 823100489.962],
  [722591062.476, 739066695.671, 755352575.772, 772127731.576, 789207024.713, 806125393.085, 823322823.417],
  [736930402.452, 753732983.651, 770342046.232, 787450093.867, 804868314.239, 822122416.402, 839661118.322],
  [751241042.934, 768369917.767, 785301515.994, 802741789.193, 820498258.454, 838087422.451, 855966712.923],
  [768362825.232, 785882089.899, 803199581.763, 821037341.98, 839198504.786, 857188549.219, 875475332.495],
  [779709962.764, 797487950.913, 815061186.49, 833162373.712, 851591739.515, 869847459.878, 888404301.306],
  [794879956.284, 813003831.978, 830918971.446, 849372334.356, 868160260.871, 886771163.511, 905689045.81],
  [807026848.584, 825427682.785, 843616590.975, 862351947.424, 881426980.084, 900322283.694, 919529258.046],
  [828766622.891, 847663140.704, 866342023.619, 885582075.075, 905170952.976, 924575260.265, 944299634.117],
  [835153402.365, 854195543.672, 873018372.908, 892406695.255, 912146532.231, 931700376.228, 951576753.337],
  [850483874.766, 869875562.661, 889043912.688, 908788136.286, 928890327.083, 948803110.724, 969044348.049],
  [862624424.172, 882292925.951, 901734901.743, 921760971.627, 942150118.647, 962347154.748, 982877333.168],
  [879619370.288, 899675369.938, 919500380.712, 939920993.076, 960711835.718, 981306782.579, 1002241435.14],
  [890711567.088, 911020477.375, 931095485.964, 951773606.813, 972826626.626, 993681280.369, 1014879923.58],
  [902915696.364, 923502870.205, 943852937.534, 964814380.693, 986155859.515, 1007296254.34, 1028785351.83],
  [912928177.312, 933743643.437, 954319373.761, 975513259.497, 997091395.131, 1018466216.94, 1040193608.19],
]
count_divide = 2
duty_code = [
  [47.891557314, 48.0732041335, 48.254850953, 48.4364977724, 48.6181445919, 48.7997914113, 48.9814382308, 49.1630850502, 49.3447318697, 49.479414311, 49.6140967524, 49.7487791937, 49.8834616351, 50.0181440764, 50.1528265177, 50.2875089591, 50.4221914004, 50.5349188824, 50.6476463644, 50.7603738464, 50.8731013284, 50.9858288104, 51.0985562924, 51.2112837745, 51.3240112565, 51.453501294, 51.5829913315, 51.7124813691, 51.8419714066, 51.9714614441, 52.1009514817, 52.2304415192],
  [47.891557314, 48.0732041335, 48.254850953, 48.4364977724, 48.6181445919, 48.7997914113, 48.9814382308, 49.1630850502, 49.3447318697, 49.479414311, 49.6140967524, 49.7487791937, 49.8834616351, 50.0181440764, 50.1528265177, 50.2875089591, 50.4221914004, 50.5349188824, 50.6476463644, 50.7603738464, 50.8731013284, 50.9858288104, 51.0985562924, 51.2112837745, 51.3240112565, 51.453501294, 51.5829913315, 51.7124813691, 51.8419714066, 51.9714614441, 52.1009514817, 52.2304415192],
  [47.891557314, 48.0732041335, 48.254850953, 48.4364977724, 48.6181445919, 48.7997914113, 48.9814382308, 49.1630850502, 49.3447318697, 49.479414311, 49.6140967524, 49.7487791937, 49.8834616351, 50.0181440764, 50.1528265177, 50.2875089591, 50.4221914004, 50.5349188824, 50.6476463644, 50.7603738464, 50.8731013284, 50.9858288104, 51.0985562924, 51.2112837745, 51.3240112565, 51.453501294, 51.5829913315, 51.7124813691, 51.8419714066, 51.9714614441, 52.1009514817, 52.2304415192],
  [47.891557314, 48.0732041335, 48.254850953, 48.4364977724, 48.6181445919, 48.7997914113, 48.9814382308, 49.1630850502, 49.3447318697, 49.479414311, 49.6140967524, 49.7487791937, 49.8834616351, 50.0181440764, 50.1528265177, 50.2875089591, 50.4221914004, 50.5349188824, 50.6476463644, 50.7603738464, 50.8731013284, 50.9858288104, 51.0985562924, 51.2112837745, 51.3240112565, 51.453501294, 51.5829913315, 51.7124813691, 51.8419714066, 51.9714614441, 52.1009514817, 52.2304415192],
]
delay_code = [
  [-2.72763519854e-11, -2.56013194834e-11, -2.39262869813e-11, -2.22512544793e-11, -2.05762219772e-11, -1.89011894752e-11, -1.72261569731e-11, -1.55511244711e-11, -1.3876091969e-11, -1.21415804729e-11, -1.04070689768e-11, -8.67255748065e-12, -6.93804598452e-12, -5.20353448839e-12, -3.46902299226e-12, -1.73451149613e-12, 0.0, 1.68094217521e-12, 3.36188435042e-12, 5.04282652563e-12, 6.72376870084e-12, 8.40471087605e-12, 1.00856530513e-11, 1.17665952265e-11, 1.34475374017e-11, 1.49101534487e-11, 1.63727694957e-11, 1.78353855427e-11, 1.92980015897e-11, 2.07606176367e-11, 2.22232336837e-11, 2.36858497307e-11],
  [-2.72763519854e-11, -2.56013194834e-11, -2.39262869813e-11, -2.22512544793e-11, -2.05762219772e-11, -1.89011894752e-11, -1.72261569731e-11, -1.55511244711e-11, -1.3876091969e-11, -1.21415804729e-11, -1.04070689768e-11, -8.67255748065e-12, -6.93804598452e-12, -5.20353448839e-12, -3.46902299226e-12, -1.73451149613e-12, 0.0, 1.68094217521e-12, 3.36188435042e-12, 5.04282652563e-12, 6.72376870084e-12, 8.40471087605e-12, 1.00856530513e-11, 1.17665952265e-11, 1.34475374017e-11, 1.49101534487e-11, 1.63727694957e-11, 1.78353855427e-11, 1.92980015897e-11, 2.07606176367e-11, 2.22232336837e-11, 2.36858497307e-11],
  [-2.72763519854e-11, -2.56013194834e-11, -2.39262869813e-11, -2.22512544793e-11, -2.05762219772e-11, -1.89011894752e-11, -1.72261569731e-11, -1.55511244711e-11, -1.3876091969e-11, -1.21415804729e-11, -1.04070689768e-11, -8.67255748065e-12, -6.93804598452e-12, -5.20353448839e-12, -3.46902299226e-12, -1.73451149613e-12, 0.0, 1.68094217521e-12, 3.36188435042e-12, 5.04282652563e-12, 6.72376870084e-12, 8.40471087605e-12, 1.00856530513e-11, 1.17665952265e-11, 1.34475374017e-11, 1.49101534487e-11, 1.63727694957e-11, 1.78353855427e-11, 1.92980015897e-11, 2.07606176367e-11, 2.22232336837e-11, 2.36858497307e-11],
]
interval_uncal = [4.23420220668e-10, 4.21324103424e-10, 4.26247697881e-10, 4.32263447155e-10]
detector_gain = [0.0179998419529, 2159931196.07]
comparator_offset = 5.5331235e-05
comparator_sigma = 0.000796063067884
bias_start = 1e-06
ring_start = 2.88757427499e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 0.0
source = "model bench at tt (schematic)"
