# Fitted by the model bench (benches/model.py) at ss_hot from its block runs on the schematic;
# make model-fit writes it here. Not measured by the bench: lockdet_window (the lock detector's sweep),
# vlow and vhigh (the pump's divider of vdd), bias_tau, bias_tau_fast and detector_tau (0, settled at once).
corner = "ss_hot"
f_ref = 75000000.0
n = 8
vdd = 1.71
vmid = 0.855
vlow = 0.5225
vhigh = 1.1875
icp = 3.93542166295e-05
r = 27781.8531695
c1 = 1.52615341094e-11
c2 = 2.74796434205e-13
updn_mismatch = 0.00020092792278
reset_delay = 7.64530091755e-10
div_delay = 9.6437829711e-10
lockdet_window = 2.8e-10
band_vctrl = [0.45, 0.6, 0.75, 0.855, 0.9, 1.05, 1.2, 1.35]
band_freq = [
  [555364769.989, 565269337.728, 575118205.339, 582136546.133, 584877546.981, 595091879.903, 605109514.485, 615236668.149],
  [569353542.608, 579507590.964, 589604536.194, 596799658.049, 599609700.435, 610081316.477, 620351279.654, 630733520.528],
  [582636723.579, 593116090.419, 603564747.751, 610722652.274, 613809755.694, 624652932.542, 635136201.768, 645575644.405],
  [599667841.202, 610453531.557, 621207614.731, 628574752.742, 631752095.619, 642912230.552, 653701937.365, 664446536.488],
  [618371656.52, 629493755.711, 640583261.884, 648180183.083, 651456628.214, 662964851.019, 674091091.942, 685170818.254],
  [630657287.771, 642000357.648, 653310186.959, 661058041.616, 664399582.222, 676136447.107, 687483741.003, 698783596.149],
  [647865158.927, 659517731.428, 671136156.372, 679095415.999, 682528132.592, 694585245.038, 706242156.813, 717850335.441],
  [660785002.774, 672669952.977, 684520074.648, 692638059.266, 696139231.712, 708436789.269, 720326165.281, 732165836.301],
  [686074422.672, 698414231.104, 710717878.054, 719146552.413, 722781720.969, 735549927.975, 747894331.599, 760187127.933],
  [693025546.986, 705490379.088, 717918683.33, 726432754.785, 730104753.906, 743002325.003, 755471798.854, 767889142.545],
  [708040357.942, 720775248.051, 733472818.901, 742171352.782, 745922907.95, 759099912.601, 771839545.025, 784525917.857],
  [722407813.216, 735401117.922, 748356346.092, 757231389.398, 761059070.595, 774503461.169, 787501604.422, 800445407.345],
  [740102243.94, 753413802.583, 766686352.054, 775778777.891, 779700213.112, 793473906.379, 806790422.081, 820051266.46],
  [751311180.711, 764824344.497, 778297908.314, 787528040.025, 791508865.85, 805491163.345, 819009359.265, 832471040.714],
  [766479329.74, 780265309.488, 794010889.786, 803427367.737, 807488562.071, 821753146.822, 835544260.297, 849277718.336],
  [780727882.603, 794770138.356, 808771243.65, 818362770.267, 822499460.625, 837029218.463, 851076703.379, 865065461.065],
  [812474695.6, 827087952.95, 841658386.535, 851639934.321, 855944835.318, 871065418.096, 885684117.242, 900241701.128],
  [808452650.925, 822993567.346, 837491871.996, 847424007.497, 851707597.671, 866753328.076, 881299659.354, 895785177.915],
  [821798028.376, 836578976.193, 851316608.833, 861412697.161, 865766997.88, 881061092.801, 895847544.86, 910572180.347],
  [833816589.248, 848813704.195, 863766870.492, 874010611.221, 878428592.342, 893946359.022, 908949058.708, 923889037.774],
  [850418573.184, 865714293.201, 880965189.515, 891412891.668, 895918838.478, 911745576.839, 927046992.793, 942284439.306],
  [860569174.755, 876047464.585, 891480395.696, 902052801.689, 906612531.509, 922628177.922, 938112231.675, 953531552.448],
  [874610887.811, 890341733.404, 906026480.169, 916771393.726, 921405523.629, 937682493.73, 953419197.295, 969090111.645],
  [885889114.507, 901822811.499, 917709815.214, 928593285.896, 933287173.536, 949774037.387, 965713667.891, 981586660.819],
  [908351617.44, 924689327.429, 940979160.19, 952138590.909, 956951496.227, 973856399.109, 990200193.059, 1006475659.78],
  [913016816.988, 929438435.758, 945811931.408, 957028675.804, 961866299.703, 978858024.411, 995285758.388, 1011644814.21],
  [925733093.44, 942383428.528, 958984970.248, 970357938.734, 975262939.885, 992491321.207, 1009147856.67, 1025734757.45],
  [936756867.729, 953605477.608, 970404713.08, 981913112.652, 986876523.322, 1004310062.9, 1021164946.99, 1037949367.18],
  [952589564.025, 969722942.484, 986806112.03, 998509022.047, 1003556322.33, 1021284516.74, 1038424275.46, 1055492379.32],
  [961171957.856, 978459700.175, 995696781.221, 1007505129.07, 1012597903.21, 1030485820.5, 1047780000.56, 1065001880.19],
  [973858342.095, 991374263.086, 1008838854.13, 1020803058.84, 1025963051.85, 1044087069.44, 1061609513.14, 1079058702.13],
  [985064333.076, 1002781806.23, 1020447358.79, 1032549233.18, 1037768601.19, 1056101168.18, 1073825239.1, 1091475212.37],
]
count_divide = 2
duty_code = [
  [46.763796324, 46.9844636016, 47.2051308792, 47.4257981568, 47.6464654344, 47.8671327121, 48.0877999897, 48.3084672673, 48.5291345449, 48.7286005184, 48.928066492, 49.1275324655, 49.3269984391, 49.5264644126, 49.7259303862, 49.9253963597, 50.1248623333, 50.3070631227, 50.4892639122, 50.6714647016, 50.8536654911, 51.0358662805, 51.21806707, 51.4002678594, 51.5824686489, 51.781511141, 51.9805536332, 52.1795961253, 52.3786386175, 52.5776811096, 52.7767236018, 52.9757660939],
  [46.763796324, 46.9844636016, 47.2051308792, 47.4257981568, 47.6464654344, 47.8671327121, 48.0877999897, 48.3084672673, 48.5291345449, 48.7286005184, 48.928066492, 49.1275324655, 49.3269984391, 49.5264644126, 49.7259303862, 49.9253963597, 50.1248623333, 50.3070631227, 50.4892639122, 50.6714647016, 50.8536654911, 51.0358662805, 51.21806707, 51.4002678594, 51.5824686489, 51.781511141, 51.9805536332, 52.1795961253, 52.3786386175, 52.5776811096, 52.7767236018, 52.9757660939],
  [46.763796324, 46.9844636016, 47.2051308792, 47.4257981568, 47.6464654344, 47.8671327121, 48.0877999897, 48.3084672673, 48.5291345449, 48.7286005184, 48.928066492, 49.1275324655, 49.3269984391, 49.5264644126, 49.7259303862, 49.9253963597, 50.1248623333, 50.3070631227, 50.4892639122, 50.6714647016, 50.8536654911, 51.0358662805, 51.21806707, 51.4002678594, 51.5824686489, 51.781511141, 51.9805536332, 52.1795961253, 52.3786386175, 52.5776811096, 52.7767236018, 52.9757660939],
  [46.763796324, 46.9844636016, 47.2051308792, 47.4257981568, 47.6464654344, 47.8671327121, 48.0877999897, 48.3084672673, 48.5291345449, 48.7286005184, 48.928066492, 49.1275324655, 49.3269984391, 49.5264644126, 49.7259303862, 49.9253963597, 50.1248623333, 50.3070631227, 50.4892639122, 50.6714647016, 50.8536654911, 51.0358662805, 51.21806707, 51.4002678594, 51.5824686489, 51.781511141, 51.9805536332, 52.1795961253, 52.3786386175, 52.5776811096, 52.7767236018, 52.9757660939],
]
delay_code = [
  [-3.68745669401e-11, -3.45399233604e-11, -3.22052797808e-11, -2.98706362011e-11, -2.75359926215e-11, -2.52013490418e-11, -2.28667054621e-11, -2.05320618825e-11, -1.81974183028e-11, -1.5922741015e-11, -1.36480637271e-11, -1.13733864393e-11, -9.09870915141e-12, -6.82403186356e-12, -4.54935457571e-12, -2.27467728785e-12, 0.0, 2.16132298628e-12, 4.32264597257e-12, 6.48396895885e-12, 8.64529194514e-12, 1.08066149314e-11, 1.29679379177e-11, 1.5129260904e-11, 1.72905838903e-11, 1.9420438461e-11, 2.15502930317e-11, 2.36801476024e-11, 2.58100021731e-11, 2.79398567438e-11, 3.00697113145e-11, 3.21995658852e-11],
  [-3.68745669401e-11, -3.45399233604e-11, -3.22052797808e-11, -2.98706362011e-11, -2.75359926215e-11, -2.52013490418e-11, -2.28667054621e-11, -2.05320618825e-11, -1.81974183028e-11, -1.5922741015e-11, -1.36480637271e-11, -1.13733864393e-11, -9.09870915141e-12, -6.82403186356e-12, -4.54935457571e-12, -2.27467728785e-12, 0.0, 2.16132298628e-12, 4.32264597257e-12, 6.48396895885e-12, 8.64529194514e-12, 1.08066149314e-11, 1.29679379177e-11, 1.5129260904e-11, 1.72905838903e-11, 1.9420438461e-11, 2.15502930317e-11, 2.36801476024e-11, 2.58100021731e-11, 2.79398567438e-11, 3.00697113145e-11, 3.21995658852e-11],
  [-3.68745669401e-11, -3.45399233604e-11, -3.22052797808e-11, -2.98706362011e-11, -2.75359926215e-11, -2.52013490418e-11, -2.28667054621e-11, -2.05320618825e-11, -1.81974183028e-11, -1.5922741015e-11, -1.36480637271e-11, -1.13733864393e-11, -9.09870915141e-12, -6.82403186356e-12, -4.54935457571e-12, -2.27467728785e-12, 0.0, 2.16132298628e-12, 4.32264597257e-12, 6.48396895885e-12, 8.64529194514e-12, 1.08066149314e-11, 1.29679379177e-11, 1.5129260904e-11, 1.72905838903e-11, 1.9420438461e-11, 2.15502930317e-11, 2.36801476024e-11, 2.58100021731e-11, 2.79398567438e-11, 3.00697113145e-11, 3.21995658852e-11],
]
interval_uncal = [4.1756277967e-10, 4.1883599051e-10, 4.22965981933e-10, 4.2630881801e-10]
detector_gain = [0.0170950492402, 2049416805.39]
comparator_offset = 5.57986799999e-05
comparator_sigma = 0.00098901533131
bias_start = 8.0850809109e-07
ring_start = 3.18175933197e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 0.0
source = "model bench at ss_hot (schematic)"
