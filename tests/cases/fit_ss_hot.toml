# First fit at ss_hot, typed from the recorded schematic runs in doc/runs until the model
# bench's `make model-fit` writes the measured one over it.
# band_freq: the osc bench's table at 0.45 V, vmid and 1.35 V. With three levels the gain near vmid is
# the chord's, about half the local gain of the loop bench's fit run.
# icp, reset_delay, updn_mismatch (worst over 0.45 to 1.35 V): pdcp. r: icp_r_v over icp_ua of icp-temp.
# c1, c2: the lf cell, with about 0.07 pF of pump and wire on vctrl.
# div_delay: the div8 restart at 600 MHz less eight periods. lockdet_window: lockdet sweep (at ff_cold
# the mean of the two directions). vlow and vhigh: 0.3 and 0.7 of vdd, as in the cp cell.
# duty_code, delay_code: straight lines through the trim run's mid-code duty and LSB, the same for every
# phase. interval_uncal: a quarter period each, not measured. detector_gain: a rail-to-rail XOR average.
# comparator_offset: one sigma of the sacmp run at tt, taken positive. comparator_sigma: assumed.
# bias_start: icp-temp start-up of the pump and ring bias. ring_start: the slowest en start of osc-start.
# detector_tau: each of the qed cell's two RC sections.
corner = "ss_hot"
f_ref = 75000000.0
n = 8
vdd = 1.71
vmid = 0.855
vlow = 0.513
vhigh = 1.197
icp = 3.94e-05
r = 36720.9
c1 = 1.03e-11
c2 = 2.3e-13
updn_mismatch = 0.002789
reset_delay = 3.365e-10
div_delay = 1.3667e-11
lockdet_window = 2.5e-10
band_vctrl = [0.45, 0.855, 1.35]
band_freq = [
  [457690000.0, 480090000.0, 510060000.0],
  [482860000.0, 506170000.0, 537520000.0],
  [507030000.0, 530040000.0, 562100000.0],
  [530260000.0, 554660000.0, 588610000.0],
  [553170000.0, 577400000.0, 610990000.0],
  [575570000.0, 600110000.0, 634540000.0],
  [597000000.0, 620970000.0, 654150000.0],
  [617480000.0, 641680000.0, 675080000.0],
  [637410000.0, 659860000.0, 692500000.0],
  [655200000.0, 678160000.0, 711280000.0],
  [672810000.0, 694540000.0, 727050000.0],
  [689010000.0, 710860000.0, 743340000.0],
  [704830000.0, 726350000.0, 757190000.0],
  [720170000.0, 740910000.0, 772340000.0],
  [734580000.0, 754190000.0, 784310000.0],
  [748180000.0, 767240000.0, 797460000.0],
  [761240000.0, 779780000.0, 808750000.0],
  [773250000.0, 791360000.0, 821120000.0],
  [784870000.0, 802510000.0, 831470000.0],
  [796130000.0, 813920000.0, 842370000.0],
  [807000000.0, 824570000.0, 851000000.0],
  [817760000.0, 834750000.0, 860500000.0],
  [828080000.0, 843750000.0, 868770000.0],
  [837360000.0, 852490000.0, 877490000.0],
  [846300000.0, 861080000.0, 884800000.0],
  [854540000.0, 869420000.0, 893050000.0],
  [863120000.0, 877040000.0, 899340000.0],
  [871200000.0, 884640000.0, 906830000.0],
  [878480000.0, 892100000.0, 912960000.0],
  [885960000.0, 898850000.0, 919840000.0],
  [893200000.0, 905600000.0, 925370000.0],
  [899680000.0, 912000000.0, 930930000.0],
]
count_divide = 2
duty_code = [
  [47.0759, 47.2772, 47.4786, 47.6799, 47.8813, 48.0826, 48.284, 48.4853, 48.6867, 48.888, 49.0894, 49.2907, 49.4921, 49.6934, 49.8948, 50.0961, 50.2975, 50.4989, 50.7002, 50.9016, 51.1029, 51.3043, 51.5056, 51.707, 51.9083, 52.1097, 52.311, 52.5124, 52.7137, 52.9151, 53.1164, 53.3178],
  [47.0759, 47.2772, 47.4786, 47.6799, 47.8813, 48.0826, 48.284, 48.4853, 48.6867, 48.888, 49.0894, 49.2907, 49.4921, 49.6934, 49.8948, 50.0961, 50.2975, 50.4989, 50.7002, 50.9016, 51.1029, 51.3043, 51.5056, 51.707, 51.9083, 52.1097, 52.311, 52.5124, 52.7137, 52.9151, 53.1164, 53.3178],
  [47.0759, 47.2772, 47.4786, 47.6799, 47.8813, 48.0826, 48.284, 48.4853, 48.6867, 48.888, 49.0894, 49.2907, 49.4921, 49.6934, 49.8948, 50.0961, 50.2975, 50.4989, 50.7002, 50.9016, 51.1029, 51.3043, 51.5056, 51.707, 51.9083, 52.1097, 52.311, 52.5124, 52.7137, 52.9151, 53.1164, 53.3178],
  [47.0759, 47.2772, 47.4786, 47.6799, 47.8813, 48.0826, 48.284, 48.4853, 48.6867, 48.888, 49.0894, 49.2907, 49.4921, 49.6934, 49.8948, 50.0961, 50.2975, 50.4989, 50.7002, 50.9016, 51.1029, 51.3043, 51.5056, 51.707, 51.9083, 52.1097, 52.311, 52.5124, 52.7137, 52.9151, 53.1164, 53.3178],
]
delay_code = [
  [-3.29024e-11, -3.0846e-11, -2.87896e-11, -2.67332e-11, -2.46768e-11, -2.26204e-11, -2.0564e-11, -1.85076e-11, -1.64512e-11, -1.43948e-11, -1.23384e-11, -1.0282e-11, -8.2256e-12, -6.1692e-12, -4.1128e-12, -2.0564e-12, 0.0, 2.0564e-12, 4.1128e-12, 6.1692e-12, 8.2256e-12, 1.0282e-11, 1.23384e-11, 1.43948e-11, 1.64512e-11, 1.85076e-11, 2.0564e-11, 2.26204e-11, 2.46768e-11, 2.67332e-11, 2.87896e-11, 3.0846e-11],
  [-3.29024e-11, -3.0846e-11, -2.87896e-11, -2.67332e-11, -2.46768e-11, -2.26204e-11, -2.0564e-11, -1.85076e-11, -1.64512e-11, -1.43948e-11, -1.23384e-11, -1.0282e-11, -8.2256e-12, -6.1692e-12, -4.1128e-12, -2.0564e-12, 0.0, 2.0564e-12, 4.1128e-12, 6.1692e-12, 8.2256e-12, 1.0282e-11, 1.23384e-11, 1.43948e-11, 1.64512e-11, 1.85076e-11, 2.0564e-11, 2.26204e-11, 2.46768e-11, 2.67332e-11, 2.87896e-11, 3.0846e-11],
  [-3.29024e-11, -3.0846e-11, -2.87896e-11, -2.67332e-11, -2.46768e-11, -2.26204e-11, -2.0564e-11, -1.85076e-11, -1.64512e-11, -1.43948e-11, -1.23384e-11, -1.0282e-11, -8.2256e-12, -6.1692e-12, -4.1128e-12, -2.0564e-12, 0.0, 2.0564e-12, 4.1128e-12, 6.1692e-12, 8.2256e-12, 1.0282e-11, 1.23384e-11, 1.43948e-11, 1.64512e-11, 1.85076e-11, 2.0564e-11, 2.26204e-11, 2.46768e-11, 2.67332e-11, 2.87896e-11, 3.0846e-11],
]
interval_uncal = [4.16666666667e-10, 4.16666666667e-10, 4.16666666667e-10, 4.16666666667e-10]
detector_gain = [0.0171, 2052000000.0]
comparator_offset = 0.0038
comparator_sigma = 0.0002
bias_start = 9.184e-07
ring_start = 1.416e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 1.5e-08
source = "typed from the recorded runs at ss_hot"
