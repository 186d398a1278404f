# Hand-typed parameters at tt, kept fixed for the model's known-answer tests (the measured fits
# in fit_<corner>.toml change with every model-fit run). Typed from the first cut's recorded runs:
# band_freq: the osc bench's table at 0.45 V, vmid and 1.35 V. With three levels the gain near vmid is
# the chord's, about half the local gain of the loop bench's fit run.
# icp, reset_delay, updn_mismatch (worst over 0.45 to 1.35 V): pdcp. r: icp_r_v over icp_ua of icp-temp.
# c1, c2: the lf cell, with about 0.07 pF of pump and wire on vctrl.
# div_delay: the div8 restart at 600 MHz less eight periods. lockdet_window: lockdet sweep (at ff_cold
# the mean of the two directions). vlow and vhigh: 11/36 and 25/36 of vdd, as in the cp cell.
# duty_code, delay_code: straight lines through the trim run's mid-code duty and LSB, the same for every
# phase. interval_uncal: a quarter period each, not measured. detector_gain: a rail-to-rail XOR average.
# comparator_offset: one sigma of the sacmp run at tt, taken positive. comparator_sigma: assumed.
# bias_start: icp-temp start-up of the pump and ring bias. ring_start: the slowest en start of osc-start.
# detector_tau: each of the qed cell's two RC sections.
corner = "tt"
f_ref = 75000000.0
n = 8
vdd = 1.8
vmid = 0.9
vlow = 0.55
vhigh = 1.25
icp = 4.871e-05
r = 30863.0
c1 = 1.03e-11
c2 = 2.3e-13
updn_mismatch = 0.00191
reset_delay = 2.627e-10
div_delay = -1.47033e-10
lockdet_window = 2.8e-10
band_vctrl = [0.45, 0.9, 1.35]
band_freq = [
  [442780000.0, 468510000.0, 501740000.0],
  [469640000.0, 497060000.0, 532920000.0],
  [495670000.0, 523660000.0, 560030000.0],
  [521350000.0, 551180000.0, 589590000.0],
  [546440000.0, 576020000.0, 614790000.0],
  [570930000.0, 602140000.0, 642690000.0],
  [594620000.0, 625540000.0, 666620000.0],
  [617720000.0, 650310000.0, 693960000.0],
  [640560000.0, 673190000.0, 717290000.0],
  [662830000.0, 697230000.0, 743180000.0],
  [684690000.0, 719410000.0, 764840000.0],
  [706860000.0, 742240000.0, 788560000.0],
  [727870000.0, 762970000.0, 808720000.0],
  [748850000.0, 784070000.0, 830590000.0],
  [768450000.0, 803420000.0, 848530000.0],
  [788100000.0, 822580000.0, 868470000.0],
  [806360000.0, 840220000.0, 884980000.0],
  [824700000.0, 858470000.0, 904000000.0],
  [841440000.0, 874970000.0, 919610000.0],
  [858800000.0, 891470000.0, 937360000.0],
  [874610000.0, 907380000.0, 952020000.0],
  [889650000.0, 923200000.0, 967730000.0],
  [904620000.0, 937840000.0, 980720000.0],
  [919950000.0, 952520000.0, 995510000.0],
  [934110000.0, 965120000.0, 1007460000.0],
  [948460000.0, 978850000.0, 1021210000.0],
  [961510000.0, 992170000.0, 1031730000.0],
  [974440000.0, 1004410000.0, 1044680000.0],
  [986230000.0, 1016380000.0, 1057410000.0],
  [999050000.0, 1027470000.0, 1069270000.0],
  [1010310000.0, 1040510000.0, 1078700000.0],
  [1021660000.0, 1051880000.0, 1088910000.0],
]
count_divide = 2
duty_code = [
  [48.6157, 48.7641, 48.9125, 49.0609, 49.2093, 49.3577, 49.5061, 49.6545, 49.8029, 49.9514, 50.0998, 50.2482, 50.3966, 50.545, 50.6934, 50.8418, 50.9902, 51.1386, 51.287, 51.4354, 51.5838, 51.7322, 51.8806, 52.029, 52.1775, 52.3259, 52.4743, 52.6227, 52.7711, 52.9195, 53.0679, 53.2163],
  [48.6157, 48.7641, 48.9125, 49.0609, 49.2093, 49.3577, 49.5061, 49.6545, 49.8029, 49.9514, 50.0998, 50.2482, 50.3966, 50.545, 50.6934, 50.8418, 50.9902, 51.1386, 51.287, 51.4354, 51.5838, 51.7322, 51.8806, 52.029, 52.1775, 52.3259, 52.4743, 52.6227, 52.7711, 52.9195, 53.0679, 53.2163],
  [48.6157, 48.7641, 48.9125, 49.0609, 49.2093, 49.3577, 49.5061, 49.6545, 49.8029, 49.9514, 50.0998, 50.2482, 50.3966, 50.545, 50.6934, 50.8418, 50.9902, 51.1386, 51.287, 51.4354, 51.5838, 51.7322, 51.8806, 52.029, 52.1775, 52.3259, 52.4743, 52.6227, 52.7711, 52.9195, 53.0679, 53.2163],
  [48.6157, 48.7641, 48.9125, 49.0609, 49.2093, 49.3577, 49.5061, 49.6545, 49.8029, 49.9514, 50.0998, 50.2482, 50.3966, 50.545, 50.6934, 50.8418, 50.9902, 51.1386, 51.287, 51.4354, 51.5838, 51.7322, 51.8806, 52.029, 52.1775, 52.3259, 52.4743, 52.6227, 52.7711, 52.9195, 53.0679, 53.2163],
]
delay_code = [
  [-2.37797e-11, -2.22934e-11, -2.08072e-11, -1.9321e-11, -1.78348e-11, -1.63485e-11, -1.48623e-11, -1.33761e-11, -1.18898e-11, -1.04036e-11, -8.9174e-12, -7.4312e-12, -5.9449e-12, -4.4587e-12, -2.9725e-12, -1.4862e-12, 0.0, 1.4862e-12, 2.9725e-12, 4.4587e-12, 5.9449e-12, 7.4312e-12, 8.9174e-12, 1.04036e-11, 1.18898e-11, 1.33761e-11, 1.48623e-11, 1.63485e-11, 1.78348e-11, 1.9321e-11, 2.08072e-11, 2.22934e-11],
  [-2.37797e-11, -2.22934e-11, -2.08072e-11, -1.9321e-11, -1.78348e-11, -1.63485e-11, -1.48623e-11, -1.33761e-11, -1.18898e-11, -1.04036e-11, -8.9174e-12, -7.4312e-12, -5.9449e-12, -4.4587e-12, -2.9725e-12, -1.4862e-12, 0.0, 1.4862e-12, 2.9725e-12, 4.4587e-12, 5.9449e-12, 7.4312e-12, 8.9174e-12, 1.04036e-11, 1.18898e-11, 1.33761e-11, 1.48623e-11, 1.63485e-11, 1.78348e-11, 1.9321e-11, 2.08072e-11, 2.22934e-11],
  [-2.37797e-11, -2.22934e-11, -2.08072e-11, -1.9321e-11, -1.78348e-11, -1.63485e-11, -1.48623e-11, -1.33761e-11, -1.18898e-11, -1.04036e-11, -8.9174e-12, -7.4312e-12, -5.9449e-12, -4.4587e-12, -2.9725e-12, -1.4862e-12, 0.0, 1.4862e-12, 2.9725e-12, 4.4587e-12, 5.9449e-12, 7.4312e-12, 8.9174e-12, 1.04036e-11, 1.18898e-11, 1.33761e-11, 1.48623e-11, 1.63485e-11, 1.78348e-11, 1.9321e-11, 2.08072e-11, 2.22934e-11],
]
interval_uncal = [4.16666666667e-10, 4.16666666667e-10, 4.16666666667e-10, 4.16666666667e-10]
detector_gain = [0.018, 2160000000.0]
comparator_offset = 0.0038
comparator_sigma = 0.0002
bias_start = 9.903e-07
ring_start = 1.761e-08
bias_tau = 0.0
bias_tau_fast = 0.0
detector_tau = 1.5e-08
source = "typed from the recorded runs at tt"
