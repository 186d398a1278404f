# Fitted by the model bench (benches/model.py) at ff_cold from its block runs on the schematic;
# make model-fit writes it here. Not measured by the bench: lockdet_window (the lock detector's sweep),
# vlow and vhigh (the pump's divider of vdd), bias_tau.
corner = "ff_cold"
f_ref = 75000000.0
n = 8
vdd = 1.89
vmid = 0.945
vlow = 0.5775
vhigh = 1.3125
icp = 6.046068e-05
r = 19696.626306
c1 = 1.20720976176e-11
c2 = 2.24771548257e-13
updn_mismatch = 9.98996372519e-05
reset_delay = 4.52170726906e-10
div_delay = -9.50861053101e-10
lockdet_window = 2.8e-10
band_vctrl = [0.45, 0.6, 0.75, 0.9, 0.945, 1.05, 1.2, 1.35]
band_freq = [
  [415321483.686, 424663052.514, 435487988.271, 446786441.317, 450446447.631, 457535024.515, 469118406.52, 480608167.892],
  [426631430.961, 436227387.426, 447347105.557, 458953235.699, 462712910.535, 469994522.053, 481893340.28, 493695988.417],
  [442804635.168, 452764365.496, 464305621.888, 476351729.724, 480253930.367, 487811581.064, 500161472.52, 512411548.166],
  [457421389.7, 467709885.632, 479632112.995, 492075856.69, 496106866.98, 503913991.862, 516671546.918, 529325991.295],
  [475577345.345, 486274211.938, 498669655.981, 511607316.365, 515798325.391, 523915330.432, 537179257.968, 550335982.161],
  [488603283.886, 499593134.846, 512328086.844, 525620106.347, 529925906.009, 538265233.685, 551892456.712, 565409540.124],
  [504856094.239, 516211509.593, 529370074.707, 543104237.518, 547553264.513, 556169990.062, 570250506.545, 584217219.749],
  [519699929.959, 531389218.513, 544934673.241, 559072649.453, 563652487.241, 572522562.724, 587017076.138, 601394440.216],
  [538046200.85, 550148140.709, 564171772.491, 578808842.751, 583550356.42, 592733560.304, 607739754.121, 622624663.036],
  [550266975.51, 563205829.351, 577920164.283, 593417708.148, 597990157.921, 607692588.294, 622944654.616, 638465954.273],
  [566344739.898, 579538677.291, 594650699.152, 609394966.865, 614406849.402, 624695219.027, 639837926.458, 655103269.604],
  [583283854.789, 596872416.878, 612436432.475, 627621694.564, 632783480.24, 643379570.344, 658975189.302, 674697111.954],
  [601087344.531, 615090668.359, 631129742.179, 646778501.853, 652097839.975, 663017353.024, 679088994.83, 695290795.48],
  [613895911.546, 628197632.126, 644578482.485, 660560701.495, 665993389.365, 677145586.259, 693559698.594, 710106743.328],
  [630160182.016, 644840805.677, 661655642.605, 678061287.033, 683637905.988, 695085563.958, 711934544.09, 728919978.47],
  [644810005.425, 659831920.952, 677037665.46, 693824704.651, 699530967.6, 711244758.171, 728485439.636, 745865747.607],
  [674482056.733, 690195231.769, 708192728.467, 725752252.396, 731721098.937, 743973919.907, 762007961.247, 780188054.248],
  [678154985.978, 693953727.976, 712049231.035, 729704376.321, 735705726.544, 748025270.927, 766157517.634, 784436611.334],
  [693867596.828, 710032390.082, 728547159.538, 746611368.287, 752751767.67, 765356751.533, 783909115.975, 802611729.802],
  [708754827.696, 725266443.616, 744178455.498, 762630239.697, 768902384.018, 781777813.288, 800728226.772, 819832113.308],
  [727829503.104, 744785495.135, 764206484.838, 783154860.779, 789595806.937, 802817751.849, 822278176.654, 841896204.922],
  [740255717.961, 757501199.218, 777253762.991, 796525644.079, 803076556.35, 816524239.195, 836316911.345, 856269877.718],
  [756970862.314, 774605750.505, 794804331.711, 814511376.306, 821210209.682, 834961544.299, 855201139.538, 875604648.48],
  [772505668.887, 790502466.09, 811115569.264, 831227048.351, 838063357.402, 852096901.46, 872751860.371, 893574096.877],
  [793845455.571, 812339398.398, 833521920.339, 854188961.269, 861214117.319, 875635325.634, 896860859.539, 918258291.934],
  [802521250.837, 821217310.663, 842631332.605, 863524239.936, 870626172.662, 885204987.788, 906662491.764, 928293772.878],
  [819380879.295, 838469712.051, 860333606.757, 881665439.107, 888916571.554, 903801663.189, 925709953.414, 947795671.544],
  [833619595.164, 853040142.356, 875283974.881, 896986499.185, 904363637.52, 919507393.465, 941796392.989, 964265903.655],
  [850996919.07, 870822299.762, 893529818.944, 915684745.995, 923215665.41, 938675102.457, 961428730.171, 984366631.896],
  [865749138.1, 885918196.133, 909019355.161, 931558342.752, 939219812.315, 954947242.107, 978095308.97, 1001430844.27],
  [879764775.055, 900260350.531, 923735494.867, 946639366.758, 954424868.065, 970406909.657, 993929721.22, 1017643036.16],
  [893393727.882, 914206812.356, 938045623.94, 961304313.162, 969210424.242, 985440053.027, 1009327270.28, 1033407942.1],
]
count_divide = 2
duty_code = [
  [47.6357445776, 47.7374929678, 47.839241358, 47.9409897482, 48.0427381383, 48.1444865285, 48.2462349187, 48.3479833088, 48.449731699, 48.5565252303, 48.6633187616, 48.7701122929, 48.8769058242, 48.9836993556, 49.0904928869, 49.1972864182, 49.3040799495, 49.395744089, 49.4874082285, 49.579072368, 49.6707365075, 49.762400647, 49.8540647865, 49.945728926, 50.0373930655, 50.1464973489, 50.2556016323, 50.3647059158, 50.4738101992, 50.5829144826, 50.6920187661, 50.8011230495],
  [47.6357445776, 47.7374929678, 47.839241358, 47.9409897482, 48.0427381383, 48.1444865285, 48.2462349187, 48.3479833088, 48.449731699, 48.5565252303, 48.6633187616, 48.7701122929, 48.8769058242, 48.9836993556, 49.0904928869, 49.1972864182, 49.3040799495, 49.395744089, 49.4874082285, 49.579072368, 49.6707365075, 49.762400647, 49.8540647865, 49.945728926, 50.0373930655, 50.1464973489, 50.2556016323, 50.3647059158, 50.4738101992, 50.5829144826, 50.6920187661, 50.8011230495],
  [47.6357445776, 47.7374929678, 47.839241358, 47.9409897482, 48.0427381383, 48.1444865285, 48.2462349187, 48.3479833088, 48.449731699, 48.5565252303, 48.6633187616, 48.7701122929, 48.8769058242, 48.9836993556, 49.0904928869, 49.1972864182, 49.3040799495, 49.395744089, 49.4874082285, 49.579072368, 49.6707365075, 49.762400647, 49.8540647865, 49.945728926, 50.0373930655, 50.1464973489, 50.2556016323, 50.3647059158, 50.4738101992, 50.5829144826, 50.6920187661, 50.8011230495],
  [47.6357445776, 47.7374929678, 47.839241358, 47.9409897482, 48.0427381383, 48.1444865285, 48.2462349187, 48.3479833088, 48.449731699, 48.5565252303, 48.6633187616, 48.7701122929, 48.8769058242, 48.9836993556, 49.0904928869, 49.1972864182, 49.3040799495, 49.395744089, 49.4874082285, 49.579072368, 49.6707365075, 49.762400647, 49.8540647865, 49.945728926, 50.0373930655, 50.1464973489, 50.2556016323, 50.3647059158, 50.4738101992, 50.5829144826, 50.6920187661, 50.8011230495],
]
delay_code = [
  [-1.8986761177e-11, -1.75964926318e-11, -1.62062240865e-11, -1.48159555412e-11, -1.34256869959e-11, -1.20354184506e-11, -1.06451499054e-11, -9.25488136007e-12, -7.86461281479e-12, -6.88153621295e-12, -5.8984596111e-12, -4.91538300925e-12, -3.9323064074e-12, -2.94922980555e-12, -1.9661532037e-12, -9.83076601849e-13, 0.0, 1.06274170556e-12, 2.12548341112e-12, 3.18822511668e-12, 4.25096682225e-12, 5.31370852781e-12, 6.37645023337e-12, 7.43919193893e-12, 8.50193364449e-12, 9.75943037664e-12, 1.10169271088e-11, 1.22744238409e-11, 1.35319205731e-11, 1.47894173052e-11, 1.60469140374e-11, 1.73044107695e-11],
  [-1.8986761177e-11, -1.75964926318e-11, -1.62062240865e-11, -1.48159555412e-11, -1.34256869959e-11, -1.20354184506e-11, -1.06451499054e-11, -9.25488136007e-12, -7.86461281479e-12, -6.88153621295e-12, -5.8984596111e-12, -4.91538300925e-12, -3.9323064074e-12, -2.94922980555e-12, -1.9661532037e-12, -9.83076601849e-13, 0.0, 1.06274170556e-12, 2.12548341112e-12, 3.18822511668e-12, 4.25096682225e-12, 5.31370852781e-12, 6.37645023337e-12, 7.43919193893e-12, 8.50193364449e-12, 9.75943037664e-12, 1.10169271088e-11, 1.22744238409e-11, 1.35319205731e-11, 1.47894173052e-11, 1.60469140374e-11, 1.73044107695e-11],
  [-1.8986761177e-11, -1.75964926318e-11, -1.62062240865e-11, -1.48159555412e-11, -1.34256869959e-11, -1.20354184506e-11, -1.06451499054e-11, -9.25488136007e-12, -7.86461281479e-12, -6.88153621295e-12, -5.8984596111e-12, -4.91538300925e-12, -3.9323064074e-12, -2.94922980555e-12, -1.9661532037e-12, -9.83076601849e-13, 0.0, 1.06274170556e-12, 2.12548341112e-12, 3.18822511668e-12, 4.25096682225e-12, 5.31370852781e-12, 6.37645023337e-12, 7.43919193893e-12, 8.50193364449e-12, 9.75943037664e-12, 1.10169271088e-11, 1.22744238409e-11, 1.35319205731e-11, 1.47894173052e-11, 1.60469140374e-11, 1.73044107695e-11],
]
interval_uncal = [4.13308688144e-10, 4.12386034247e-10, 4.18113683979e-10, 4.2604866901e-10]
detector_gain = [0.0188999777122, 2267983005.18]
comparator_offset = 5.3616e-05
comparator_sigma = 0.000641879665482
bias_start = 1.001e-06
ring_start = 1.89516594989e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 0.0
source = "model bench at ff_cold (schematic)"
