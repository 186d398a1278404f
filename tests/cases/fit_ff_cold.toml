# First fit at ff_cold, typed from the recorded schematic runs in doc/runs until the model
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
corner = "ff_cold"
f_ref = 75000000.0
n = 8
vdd = 1.89
vmid = 0.945
vlow = 0.567
vhigh = 1.323
icp = 6.047e-05
r = 26025.6
c1 = 1.03e-11
c2 = 2.3e-13
updn_mismatch = 0.001268
reset_delay = 2.172e-10
div_delay = -2.48033e-10
lockdet_window = 3.05e-10
band_vctrl = [0.45, 0.945, 1.35]
band_freq = [
  [455370000.0, 483540000.0, 520500000.0],
  [483780000.0, 515340000.0, 556250000.0],
  [512250000.0, 544610000.0, 586110000.0],
  [540430000.0, 575130000.0, 620100000.0],
  [567980000.0, 603000000.0, 648370000.0],
  [594930000.0, 632290000.0, 680850000.0],
  [621230000.0, 659110000.0, 708150000.0],
  [647180000.0, 687160000.0, 739300000.0],
  [672600000.0, 713310000.0, 764630000.0],
  [697420000.0, 740000000.0, 795160000.0],
  [722020000.0, 764230000.0, 819700000.0],
  [746480000.0, 790470000.0, 848020000.0],
  [769240000.0, 814380000.0, 871820000.0],
  [792580000.0, 839010000.0, 899710000.0],
  [815530000.0, 862000000.0, 923380000.0],
  [837580000.0, 886150000.0, 950460000.0],
  [859010000.0, 909020000.0, 972400000.0],
  [881870000.0, 932880000.0, 998190000.0],
  [903700000.0, 954910000.0, 1019010000.0],
  [925160000.0, 977720000.0, 1042820000.0],
  [945990000.0, 997860000.0, 1062710000.0],
  [967130000.0, 1019490000.0, 1084900000.0],
  [987150000.0, 1039270000.0, 1102710000.0],
  [1006840000.0, 1059620000.0, 1124010000.0],
  [1025710000.0, 1077940000.0, 1141160000.0],
  [1044870000.0, 1096210000.0, 1160780000.0],
  [1062840000.0, 1113420000.0, 1176610000.0],
  [1080300000.0, 1132100000.0, 1194650000.0],
  [1097190000.0, 1148690000.0, 1210420000.0],
  [1114110000.0, 1165490000.0, 1228440000.0],
  [1130850000.0, 1180280000.0, 1242560000.0],
  [1146410000.0, 1196590000.0, 1258780000.0],
]
count_divide = 2
duty_code = [
  [48.901, 49.0117, 49.1225, 49.2332, 49.3439, 49.4546, 49.5653, 49.676, 49.7868, 49.8975, 50.0082, 50.1189, 50.2296, 50.3403, 50.4511, 50.5618, 50.6725, 50.7832, 50.8939, 51.0047, 51.1154, 51.2261, 51.3368, 51.4475, 51.5582, 51.669, 51.7797, 51.8904, 52.0011, 52.1118, 52.2225, 52.3333],
  [48.901, 49.0117, 49.1225, 49.2332, 49.3439, 49.4546, 49.5653, 49.676, 49.7868, 49.8975, 50.0082, 50.1189, 50.2296, 50.3403, 50.4511, 50.5618, 50.6725, 50.7832, 50.8939, 51.0047, 51.1154, 51.2261, 51.3368, 51.4475, 51.5582, 51.669, 51.7797, 51.8904, 52.0011, 52.1118, 52.2225, 52.3333],
  [48.901, 49.0117, 49.1225, 49.2332, 49.3439, 49.4546, 49.5653, 49.676, 49.7868, 49.8975, 50.0082, 50.1189, 50.2296, 50.3403, 50.4511, 50.5618, 50.6725, 50.7832, 50.8939, 51.0047, 51.1154, 51.2261, 51.3368, 51.4475, 51.5582, 51.669, 51.7797, 51.8904, 52.0011, 52.1118, 52.2225, 52.3333],
  [48.901, 49.0117, 49.1225, 49.2332, 49.3439, 49.4546, 49.5653, 49.676, 49.7868, 49.8975, 50.0082, 50.1189, 50.2296, 50.3403, 50.4511, 50.5618, 50.6725, 50.7832, 50.8939, 51.0047, 51.1154, 51.2261, 51.3368, 51.4475, 51.5582, 51.669, 51.7797, 51.8904, 52.0011, 52.1118, 52.2225, 52.3333],
]
delay_code = [
  [-1.56769e-11, -1.46971e-11, -1.37173e-11, -1.27375e-11, -1.17577e-11, -1.07779e-11, -9.7981e-12, -8.8183e-12, -7.8384e-12, -6.8586e-12, -5.8788e-12, -4.899e-12, -3.9192e-12, -2.9394e-12, -1.9596e-12, -9.798e-13, 0.0, 9.798e-13, 1.9596e-12, 2.9394e-12, 3.9192e-12, 4.899e-12, 5.8788e-12, 6.8586e-12, 7.8384e-12, 8.8183e-12, 9.7981e-12, 1.07779e-11, 1.17577e-11, 1.27375e-11, 1.37173e-11, 1.46971e-11],
  [-1.56769e-11, -1.46971e-11, -1.37173e-11, -1.27375e-11, -1.17577e-11, -1.07779e-11, -9.7981e-12, -8.8183e-12, -7.8384e-12, -6.8586e-12, -5.8788e-12, -4.899e-12, -3.9192e-12, -2.9394e-12, -1.9596e-12, -9.798e-13, 0.0, 9.798e-13, 1.9596e-12, 2.9394e-12, 3.9192e-12, 4.899e-12, 5.8788e-12, 6.8586e-12, 7.8384e-12, 8.8183e-12, 9.7981e-12, 1.07779e-11, 1.17577e-11, 1.27375e-11, 1.37173e-11, 1.46971e-11],
  [-1.56769e-11, -1.46971e-11, -1.37173e-11, -1.27375e-11, -1.17577e-11, -1.07779e-11, -9.7981e-12, -8.8183e-12, -7.8384e-12, -6.8586e-12, -5.8788e-12, -4.899e-12, -3.9192e-12, -2.9394e-12, -1.9596e-12, -9.798e-13, 0.0, 9.798e-13, 1.9596e-12, 2.9394e-12, 3.9192e-12, 4.899e-12, 5.8788e-12, 6.8586e-12, 7.8384e-12, 8.8183e-12, 9.7981e-12, 1.07779e-11, 1.17577e-11, 1.27375e-11, 1.37173e-11, 1.46971e-11],
]
interval_uncal = [4.16666666667e-10, 4.16666666667e-10, 4.16666666667e-10, 4.16666666667e-10]
detector_gain = [0.0189, 2268000000.0]
comparator_offset = 0.0038
comparator_sigma = 0.0002
bias_start = 1.03e-06
ring_start = 1.771e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 1.5e-08
source = "typed from the recorded runs at ff_cold"
