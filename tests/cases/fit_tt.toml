# Fitted by the model bench (benches/model.py) at tt from its block runs on the schematic;
# make model-fit writes it here. Not measured by the bench: lockdet_window (the lock detector's sweep),
# vlow and vhigh (the pump's divider of vdd), bias_tau.
corner = "tt"
f_ref = 75000000.0
n = 8
vdd = 1.8
vmid = 0.9
vlow = 0.55
vhigh = 1.25
icp = 4.8729155e-05
r = 23384.7698243
c1 = 1.36256817924e-11
c2 = 2.49615067532e-13
updn_mismatch = 9.21419630608e-05
reset_delay = 5.73571530678e-10
div_delay = -8.5311075586e-10
lockdet_window = 2.8e-10
band_vctrl = [0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35]
band_freq = [
  [461189018.337, 469181731.3, 479566516.799, 489641006.357, 500031567.891, 511298249.927, 521449566.414],
  [473779925.962, 481990847.743, 492659147.961, 503008680.858, 513682914.802, 525257188.188, 535685645.463],
  [489841888.791, 498331175.09, 509361149.224, 520061549.272, 531097658.297, 543064319.664, 553846319.764],
  [505568137.413, 514329970.079, 525714058.713, 536757992.369, 548148412.853, 560499260.824, 571627414.281],
  [523895770.405, 532975233.162, 544772012.754, 556216306.218, 568019647.198, 580818232.66, 592349799.024],
  [537289182.38, 546600761.89, 558699126.526, 570435993.716, 582541087.482, 595666869.186, 607493240.411],
  [554805331.281, 564420477.322, 576913260.389, 589032760.842, 601532492.416, 615086187.345, 627298109.751],
  [567715774.156, 578258914.565, 590010607.127, 602876896.742, 617079642.327, 629512992.921, 642966659.704],
  [583048169.782, 593761166.807, 605775628.551, 618809001.274, 632879702.663, 645345251.834, 658876955.513],
  [601592125.646, 612645851.541, 625042435.483, 638490337.058, 653008559.732, 665870578.021, 679832660.06],
  [619338053.364, 630717845.064, 643480106.803, 657324698.226, 672271183.371, 685512608.964, 699886548.287],
  [633373022.042, 645010693.941, 658062164.363, 672220491.405, 687505682.446, 701047175.172, 715746845.793],
  [652727283.859, 664720573.287, 678170863.31, 692761832.664, 708514100.102, 722469386.258, 737618241.269],
  [664573859.789, 676784819.623, 690479223.668, 705335009.631, 721373170.485, 735581736.014, 751005532.896],
  [681213230.971, 693729924.608, 707767204.42, 722994944.43, 739434663.226, 753998977.92, 769808950.511],
  [694646814.201, 707410338.108, 721724434.28, 737252466.627, 754016378.085, 768867902.311, 784989648.915],
  [726104306.179, 739445833.818, 754408152.304, 770639380.783, 788162455.89, 803686540.178, 820538369.615],
  [726201835.17, 739545154.818, 754509483.015, 770742891.643, 788268320.417, 803794489.871, 820648582.815],
  [740936655.361, 754550714.363, 769818672.59, 786381461.214, 804262485.401, 820103684.788, 837299751.57],
  [755056516.323, 768930015.345, 784488931.572, 801367353.483, 819589132.272, 835732213.786, 853255982.093],
  [772370400.067, 786562026.467, 802477717.664, 819743171.577, 838382786.32, 854896038.053, 872821636.529],
  [783710622.931, 798110615.945, 814259987.105, 831778938.685, 850692227.025, 867447932.32, 885636720.947],
  [798893657.037, 813572624.942, 830034862.159, 847893213.043, 867172913.542, 884253231.567, 902794396.428],
  [810970419.285, 825871287.068, 842582381.593, 860710694.638, 880281843.639, 897620362.412, 916441811.436],
  [833061091.26, 848367855.701, 865534157.097, 884156281.762, 904260544.947, 922071361.503, 941405503.032],
  [839782456.071, 855212719.675, 872517523.488, 891289896.55, 911556366.43, 929510885.528, 949001020.201],
  [854451731.519, 870151530.15, 887758613.36, 906858901.24, 927479384.742, 945747532.427, 965578119.74],
  [866985544.166, 882915640.574, 900780999.207, 920161466.084, 941084428.085, 959620548.24, 979742027.193],
  [884597684.633, 900851388.623, 919079668.192, 938853834.258, 960201830.042, 979114497.135, 999644728.363],
  [895035976.939, 911481475.365, 929924849.449, 949932351.561, 971532254.651, 990668092.063, 1011440580.94],
  [906919862.952, 923583717.325, 942271974.253, 962545126.998, 984431823.908, 1003821738.38, 1024870035.04],
  [917468723.963, 934326404.374, 953232034.229, 973740994.656, 995882267.227, 1015497715.97, 1036790836.42],
]
count_divide = 2
duty_code = [
  [47.9421608273, 48.091904491, 48.2416481547, 48.3913918184, 48.5411354821, 48.6908791457, 48.8406228094, 48.9903664731, 49.1401101368, 49.2967333623, 49.4533565878, 49.6099798134, 49.7666030389, 49.9232262644, 50.07984949, 50.2364727155, 50.393095941, 50.5362442621, 50.6793925832, 50.8225409043, 50.9656892254, 51.1088375464, 51.2519858675, 51.3951341886, 51.5382825097, 51.676584932, 51.8148873544, 51.9531897767, 52.0914921991, 52.2297946214, 52.3680970438, 52.5063994661],
  [47.9421608273, 48.091904491, 48.2416481547, 48.3913918184, 48.5411354821, 48.6908791457, 48.8406228094, 48.9903664731, 49.1401101368, 49.2967333623, 49.4533565878, 49.6099798134, 49.7666030389, 49.9232262644, 50.07984949, 50.2364727155, 50.393095941, 50.5362442621, 50.6793925832, 50.8225409043, 50.9656892254, 51.1088375464, 51.2519858675, 51.3951341886, 51.5382825097, 51.676584932, 51.8148873544, 51.9531897767, 52.0914921991, 52.2297946214, 52.3680970438, 52.5063994661],
  [47.9421608273, 48.091904491, 48.2416481547, 48.3913918184, 48.5411354821, 48.6908791457, 48.8406228094, 48.9903664731, 49.1401101368, 49.2967333623, 49.4533565878, 49.6099798134, 49.7666030389, 49.9232262644, 50.07984949, 50.2364727155, 50.393095941, 50.5362442621, 50.6793925832, 50.8225409043, 50.9656892254, 51.1088375464, 51.2519858675, 51.3951341886, 51.5382825097, 51.676584932, 51.8148873544, 51.9531897767, 52.0914921991, 52.2297946214, 52.3680970438, 52.5063994661],
  [47.9421608273, 48.091904491, 48.2416481547, 48.3913918184, 48.5411354821, 48.6908791457, 48.8406228094, 48.9903664731, 49.1401101368, 49.2967333623, 49.4533565878, 49.6099798134, 49.7666030389, 49.9232262644, 50.07984949, 50.2364727155, 50.393095941, 50.5362442621, 50.6793925832, 50.8225409043, 50.9656892254, 51.1088375464, 51.2519858675, 51.3951341886, 51.5382825097, 51.676584932, 51.8148873544, 51.9531897767, 52.0914921991, 52.2297946214, 52.3680970438, 52.5063994661],
]
delay_code = [
  [-2.73612507821e-11, -2.5618956073e-11, -2.38766613638e-11, -2.21343666546e-11, -2.03920719455e-11, -1.86497772363e-11, -1.69074825272e-11, -1.5165187818e-11, -1.34228931089e-11, -1.17450314703e-11, -1.00671698317e-11, -8.38930819305e-12, -6.71144655444e-12, -5.03358491583e-12, -3.35572327722e-12, -1.67786163861e-12, 0.0, 1.54563319503e-12, 3.09126639006e-12, 4.63689958509e-12, 6.18253278012e-12, 7.72816597515e-12, 9.27379917018e-12, 1.08194323652e-11, 1.23650655602e-11, 1.39107245627e-11, 1.54563835652e-11, 1.70020425676e-11, 1.85477015701e-11, 2.00933605725e-11, 2.1639019575e-11, 2.31846785775e-11],
  [-2.73612507821e-11, -2.5618956073e-11, -2.38766613638e-11, -2.21343666546e-11, -2.03920719455e-11, -1.86497772363e-11, -1.69074825272e-11, -1.5165187818e-11, -1.34228931089e-11, -1.17450314703e-11, -1.00671698317e-11, -8.38930819305e-12, -6.71144655444e-12, -5.03358491583e-12, -3.35572327722e-12, -1.67786163861e-12, 0.0, 1.54563319503e-12, 3.09126639006e-12, 4.63689958509e-12, 6.18253278012e-12, 7.72816597515e-12, 9.27379917018e-12, 1.08194323652e-11, 1.23650655602e-11, 1.39107245627e-11, 1.54563835652e-11, 1.70020425676e-11, 1.85477015701e-11, 2.00933605725e-11, 2.1639019575e-11, 2.31846785775e-11],
  [-2.73612507821e-11, -2.5618956073e-11, -2.38766613638e-11, -2.21343666546e-11, -2.03920719455e-11, -1.86497772363e-11, -1.69074825272e-11, -1.5165187818e-11, -1.34228931089e-11, -1.17450314703e-11, -1.00671698317e-11, -8.38930819305e-12, -6.71144655444e-12, -5.03358491583e-12, -3.35572327722e-12, -1.67786163861e-12, 0.0, 1.54563319503e-12, 3.09126639006e-12, 4.63689958509e-12, 6.18253278012e-12, 7.72816597515e-12, 9.27379917018e-12, 1.08194323652e-11, 1.23650655602e-11, 1.39107245627e-11, 1.54563835652e-11, 1.70020425676e-11, 1.85477015701e-11, 2.00933605725e-11, 2.1639019575e-11, 2.31846785775e-11],
]
interval_uncal = [4.09859074772e-10, 4.08714596576e-10, 4.12909221092e-10, 4.19715509174e-10]
detector_gain = [0.0179998384683, 2159929469.59]
comparator_offset = 5.5331e-05
comparator_sigma = 0.000796062893157
bias_start = 1e-06
ring_start = 2.88757332188e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 0.0
source = "model bench at tt (schematic)"
