# Fitted by the model bench (benches/model.py) at ff_cold from its block runs on the schematic;
# make model-fit writes it here. Not measured by the bench: lockdet_window (the lock detector's sweep),
# vlow and vhigh (the pump's divider of vdd), bias_tau, bias_tau_fast and detector_tau (0, settled at once).
corner = "ff_cold"
f_ref = 75000000.0
n = 8
vdd = 1.89
vmid = 0.945
vlow = 0.5775
vhigh = 1.3125
icp = 6.046604927e-05
r = 19696.3497099
c1 = 1.20721108706e-11
c2 = 2.25333191995e-13
updn_mismatch = 0.000108093055176
reset_delay = 4.50746430843e-10
div_delay = -9.53184219985e-10
lockdet_window = 2.8e-10
band_vctrl = [0.45, 0.6, 0.75, 0.9, 0.945, 1.05, 1.2, 1.35]
band_freq = [
  [417680994.076, 427070353.666, 437294613.545, 448189808.44, 451362388.18, 458796770.659, 470507101.578, 481876368.266],
  [430525596.708, 440203699.609, 450742377.805, 461972623.734, 465242767.229, 472905773.203, 484976222.369, 496695118.834],
  [446620155.108, 456660059.475, 467592710.464, 479242782.416, 482635175.356, 490584651.399, 503106336.334, 515263326.296],
  [461322019.524, 471692417.961, 482984950.498, 495018520.096, 498522583.995, 506733741.284, 519667615.665, 532224790.025],
  [478863376.439, 489628099.995, 501350020.975, 513841156.287, 517478459.08, 526001838.276, 539427511.655, 552462161.331],
  [492552898.135, 503625358.561, 515682380.322, 528530606.354, 532271890.654, 541038932.218, 554848412.454, 568255690.584],
  [508646238.833, 520080473.352, 532531438.098, 545799458.389, 549662982.885, 558716472.844, 572977154.709, 586822493.188],
  [523753153.435, 535526987.447, 548347748.815, 562009832.473, 565988104.568, 575310485.338, 589994712.855, 604251261.19],
  [543624096.033, 555844623.641, 569151798.526, 583332215.064, 587461420.888, 597137488.298, 612378828.341, 627176263.259],
  [556018081.798, 568517222.968, 582127785.685, 596631498.931, 600854845.759, 610751516.049, 626340340.6, 641475139.515],
  [566354883.288, 581178010.486, 596404761.242, 611677793.573, 615904086.067, 626543974.407, 642267653.42, 657759310.413],
  [582238671.997, 597477523.377, 613131318.198, 628832692.592, 633177514.189, 644115805.075, 660280464.827, 676206595.351],
  [600195016.366, 615903836.638, 632040397.28, 648226004.857, 652704821.527, 663980451.251, 680643631.99, 697060927.217],
  [613762215.963, 629826128.653, 646327450.636, 662878928.243, 667458987.006, 678989498.419, 696029344.562, 712817747.038],
  [629108531.272, 645574100.927, 662488016.719, 679453342.21, 684147919.306, 695966735.96, 713432640.999, 730640815.353],
  [643298885.993, 660135857.819, 677431288.807, 694779289.106, 699579758.446, 711665163.761, 729525034.826, 747121361.757],
  [671306773.93, 688876792.293, 706925230.17, 725028526.116, 730037997.85, 742649576.434, 761287028.929, 779649463.129],
  [676690416.256, 694401339.936, 712594519.887, 730842997.848, 735892643.769, 748605362.742, 767392280.998, 785901975.411],
  [692636905.69, 710765194.61, 729387104.367, 748065615.257, 753234258.172, 766246557.623, 785476197.375, 804422080.39],
  [707117678.841, 725624971.012, 744636204.019, 763705221.503, 768981923.843, 782266267.933, 801897936.581, 821239916.067],
  [726442133.756, 745455202.185, 764985983.389, 784576128.232, 789997034.853, 803644419.941, 823812592.353, 843683158.836],
  [739593595.951, 758950875.761, 778835240.986, 798780044.565, 804299090.935, 818193547.416, 838726843.139, 858957145.093],
  [755798752.706, 775580167.819, 795900217.259, 816282029.312, 821922002.921, 836120899.362, 857104097.947, 877777663.9],
  [771936795.094, 792140588.934, 812894518.185, 833711528.821, 839471928.843, 853974004.394, 875405242.549, 896520236.703],
  [794006689.148, 814788115.241, 836135405.272, 857547580.205, 863472671.713, 878389365.757, 900433329.15, 922152007.033],
  [802577130.765, 823582869.829, 845160580.719, 866803876.872, 872792923.322, 887870626.91, 910152530.995, 932105638.466],
  [818227852.055, 839643215.259, 861641704.074, 883707057.102, 889812893.444, 905184621.03, 927901035.216, 950282241.064],
  [832966035.908, 854767139.538, 877161872.225, 899624673.506, 905840490.14, 921489098.239, 944614687.801, 967399031.144],
  [850195788.055, 872447843.58, 895305807.271, 918233247.543, 924577637.223, 940549933.957, 964153872.166, 987409505.54],
  [863649406.599, 886253581.802, 909473253.147, 932763500.481, 939208284.682, 955433329.301, 979410779.57, 1003034413.38],
  [878505383.662, 901498382.275, 925117464.426, 948808336.57, 955363980.068, 971868118.135, 996258014.067, 1020288007.4],
  [891937137.206, 915281683.228, 939261885.181, 963314974.748, 969970849.604, 986727324.788, 1011490125.74, 1035887521.43],
]
count_divide = 2
duty_code = [
  [47.8859092548, 47.9805148038, 48.0751203528, 48.1697259019, 48.2643314509, 48.3589369999, 48.453542549, 48.548148098, 48.642753647, 48.7232601221, 48.8037665972, 48.8842730723, 48.9647795474, 49.0452860225, 49.1257924976, 49.2062989727, 49.2868054478, 49.3980075685, 49.5092096892, 49.6204118099, 49.7316139307, 49.8428160514, 49.9540181721, 50.0652202928, 50.1764224136, 50.2558379653, 50.335253517, 50.4146690687, 50.4940846204, 50.5735001721, 50.6529157238, 50.7323312755],
  [47.8859092548, 47.9805148038, 48.0751203528, 48.1697259019, 48.2643314509, 48.3589369999, 48.453542549, 48.548148098, 48.642753647, 48.7232601221, 48.8037665972, 48.8842730723, 48.9647795474, 49.0452860225, 49.1257924976, 49.2062989727, 49.2868054478, 49.3980075685, 49.5092096892, 49.6204118099, 49.7316139307, 49.8428160514, 49.9540181721, 50.0652202928, 50.1764224136, 50.2558379653, 50.335253517, 50.4146690687, 50.4940846204, 50.5735001721, 50.6529157238, 50.7323312755],
  [47.8859092548, 47.9805148038, 48.0751203528, 48.1697259019, 48.2643314509, 48.3589369999, 48.453542549, 48.548148098, 48.642753647, 48.7232601221, 48.8037665972, 48.8842730723, 48.9647795474, 49.0452860225, 49.1257924976, 49.2062989727, 49.2868054478, 49.3980075685, 49.5092096892, 49.6204118099, 49.7316139307, 49.8428160514, 49.9540181721, 50.0652202928, 50.1764224136, 50.2558379653, 50.335253517, 50.4146690687, 50.4940846204, 50.5735001721, 50.6529157238, 50.7323312755],
  [47.8859092548, 47.9805148038, 48.0751203528, 48.1697259019, 48.2643314509, 48.3589369999, 48.453542549, 48.548148098, 48.642753647, 48.7232601221, 48.8037665972, 48.8842730723, 48.9647795474, 49.0452860225, 49.1257924976, 49.2062989727, 49.2868054478, 49.3980075685, 49.5092096892, 49.6204118099, 49.7316139307, 49.8428160514, 49.9540181721, 50.0652202928, 50.1764224136, 50.2558379653, 50.335253517, 50.4146690687, 50.4940846204, 50.5735001721, 50.6529157238, 50.7323312755],
]
delay_code = [
  [-1.76960976281e-11, -1.66074461874e-11, -1.55187947466e-11, -1.44301433059e-11, -1.33414918651e-11, -1.22528404244e-11, -1.11641889836e-11, -1.00755375429e-11, -8.98688610215e-12, -7.86352533938e-12, -6.74016457661e-12, -5.61680381384e-12, -4.49344305108e-12, -3.37008228831e-12, -2.24672152554e-12, -1.12336076277e-12, 0.0, 9.55572185329e-13, 1.91114437066e-12, 2.86671655599e-12, 3.82228874131e-12, 4.77786092664e-12, 5.73343311197e-12, 6.6890052973e-12, 7.64457748263e-12, 8.8960998471e-12, 1.01476222116e-11, 1.1399144576e-11, 1.26506669405e-11, 1.3902189305e-11, 1.51537116694e-11, 1.64052340339e-11],
  [-1.76960976281e-11, -1.66074461874e-11, -1.55187947466e-11, -1.44301433059e-11, -1.33414918651e-11, -1.22528404244e-11, -1.11641889836e-11, -1.00755375429e-11, -8.98688610215e-12, -7.86352533938e-12, -6.74016457661e-12, -5.61680381384e-12, -4.49344305108e-12, -3.37008228831e-12, -2.24672152554e-12, -1.12336076277e-12, 0.0, 9.55572185329e-13, 1.91114437066e-12, 2.86671655599e-12, 3.82228874131e-12, 4.77786092664e-12, 5.73343311197e-12, 6.6890052973e-12, 7.64457748263e-12, 8.8960998471e-12, 1.01476222116e-11, 1.1399144576e-11, 1.26506669405e-11, 1.3902189305e-11, 1.51537116694e-11, 1.64052340339e-11],
  [-1.76960976281e-11, -1.66074461874e-11, -1.55187947466e-11, -1.44301433059e-11, -1.33414918651e-11, -1.22528404244e-11, -1.11641889836e-11, -1.00755375429e-11, -8.98688610215e-12, -7.86352533938e-12, -6.74016457661e-12, -5.61680381384e-12, -4.49344305108e-12, -3.37008228831e-12, -2.24672152554e-12, -1.12336076277e-12, 0.0, 9.55572185329e-13, 1.91114437066e-12, 2.86671655599e-12, 3.82228874131e-12, 4.77786092664e-12, 5.73343311197e-12, 6.6890052973e-12, 7.64457748263e-12, 8.8960998471e-12, 1.01476222116e-11, 1.1399144576e-11, 1.26506669405e-11, 1.3902189305e-11, 1.51537116694e-11, 1.64052340339e-11],
]
interval_uncal = [4.13954163679e-10, 4.1247195443e-10, 4.17951300954e-10, 4.24647881737e-10]
detector_gain = [0.0188999753209, 2267983675.65]
comparator_offset = 5.35924049999e-05
comparator_sigma = 0.000641756868154
bias_start = 1e-06
ring_start = 1.8733498479e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 0.0
source = "model bench at ff_cold (schematic)"
