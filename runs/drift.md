# Drift under the large-signal sine

| Item | Value |
|---|---|
| Command | `make drift` |
| Circuit | commit e92791a (Long runs draw the core first and name the netlists they simulate; a whole run on a fresh clone was made, so its pending row goes), spice/, rtl/, signoff/ and cmult/ as committed |
| Tree | clean |
| Date | 2026-12-23 15:24 |
| Wall time | 30.8 min on at most 2 cores |
| Netlists | cmult_core extracted from its layout (capacitance only); every other cell schematic |

The large bench drives a 0.4 V peak, 5 kHz sine into the pin through 10 kOhm and takes THD and k_dev from the last four periods of its record. The BPQ high-pass corner lies at 29 to 67 Hz, so the gates may still move when those periods are read. The drift bench holds the same sine for 60 ms with the large bench's 0.2 us step and records the offsets of BPQ, CPQ and CNQ against their bias lines and the mean current of each array half (VDDO and VSSO), each averaged over whole periods.

It runs at every corner of the limits, so that the large bench's record can be judged at each.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal | nominal |
| ss_hot | ss | 1.62 V | 85 C | high | high |
| ss_cold | ss | 1.62 V | -40 C | high | high |
| ff_hot | ff | 1.98 V | 85 C | low | low |

## Conclusion

The mean current moves by up to 11.27% after 1.2 ms (ss_cold), more than 1%, so the large bench must read its figures after the shift has settled.
The large bench records 40 ms. At its end either half is within 0.54% of its current at the end of the drift record at every corner (ss_hot worst), which is settled by the same measure.

## Drift

### tt

| End of period | BPQ-VBP (mV) | CPQ-VCP (mV) | CNQ-VCN (mV) | I(VDDO) (uA) | I(VSSO) (uA) | THD (%) | k_dev (%) |
|---|---|---|---|---|---|---|---|
| 0, operating point | -0.0115 | -0.0179 | -0.0123 | 4.7555 | 4.7655 | | |
| 0.2 ms | -1.4960 | -1.2983 | -1.4046 | 5.0876 | 4.9410 | 14.0260 | 6.3350 |
| 0.6 ms | -0.5693 | 0.3247 | 0.4789 | 5.0149 | 5.0261 | 4.4262 | 2.1195 |
| 1.2 ms | -0.0990 | 1.4355 | 1.8087 | 4.9724 | 4.9834 | 0.5864 | 0.0147 |
| 2 ms | 0.4642 | 2.3574 | 2.8801 | 4.9226 | 4.9333 | 0.5983 | 0.0201 |
| 5 ms | 2.0430 | 3.7055 | 4.3477 | 4.7874 | 4.7975 | 0.6313 | 0.0356 |
| 10 ms | 3.4816 | 4.3679 | 5.0037 | 4.6685 | 4.6782 | 0.6618 | 0.0505 |
| 20 ms | 4.4944 | 4.7835 | 5.4081 | 4.5869 | 4.5962 | 0.6840 | 0.0614 |
| 30 ms | 4.7354 | 4.8800 | 5.5059 | 4.5677 | 4.5769 | 0.6894 | 0.0641 |
| 40 ms | 4.7946 | 4.9065 | 5.5297 | 4.5630 | 4.5722 | 0.6907 | 0.0648 |
| 45 ms | 4.8038 | 4.9106 | 5.5337 | 4.5622 | 4.5715 | 0.6909 | 0.0649 |
| 60 ms | 4.8110 | 4.9136 | 5.5367 | 4.5617 | 4.5709 | 0.6911 | 0.0649 |

- After 1.2 ms the mean current of either half moves by up to 8.28% of its value at 1.2 ms.
- At 40 ms, the end of the large bench's record, either half is within 0.03% of its current at 60 ms.
- THD and k_dev of the last four periods read 0.6911% and 0.0649% at 60 ms, against 0.5864% and 0.0147% at 1.2 ms.

### ss_hot

| End of period | BPQ-VBP (mV) | CPQ-VCP (mV) | CNQ-VCN (mV) | I(VDDO) (uA) | I(VSSO) (uA) | THD (%) | k_dev (%) |
|---|---|---|---|---|---|---|---|
| 0, operating point | -0.0189 | -0.0283 | -0.0228 | 4.7966 | 4.8045 | | |
| 0.2 ms | -1.6247 | -1.4589 | -1.6082 | 5.2203 | 5.0261 | 15.1818 | 7.2205 |
| 0.6 ms | -0.5709 | 0.0061 | 0.0428 | 5.1464 | 5.1554 | 4.7435 | 2.4016 |
| 1.2 ms | -0.2883 | 0.8130 | 1.0373 | 5.1214 | 5.1304 | 0.4961 | 0.0056 |
| 2 ms | 0.0703 | 1.6484 | 2.0541 | 5.0902 | 5.0991 | 0.5019 | 0.0009 |
| 5 ms | 1.2409 | 3.3995 | 4.1203 | 4.9910 | 4.9995 | 0.5206 | 0.0145 |
| 10 ms | 2.6921 | 4.5081 | 5.3426 | 4.8723 | 4.8805 | 0.5439 | 0.0342 |
| 20 ms | 4.3964 | 5.3459 | 6.2036 | 4.7376 | 4.7454 | 0.5724 | 0.0585 |
| 30 ms | 5.2390 | 5.7252 | 6.5890 | 4.6727 | 4.6804 | 0.5870 | 0.0711 |
| 40 ms | 5.6643 | 5.9154 | 6.7858 | 4.6404 | 4.6480 | 0.5945 | 0.0775 |
| 45 ms | 5.7906 | 5.9722 | 6.8408 | 4.6308 | 4.6384 | 0.5967 | 0.0795 |
| 60 ms | 5.9922 | 6.0650 | 6.9331 | 4.6156 | 4.6232 | 0.6003 | 0.0826 |

- After 1.2 ms the mean current of either half moves by up to 9.89% of its value at 1.2 ms.
- At 40 ms, the end of the large bench's record, either half is within 0.54% of its current at 60 ms.
- THD and k_dev of the last four periods read 0.6003% and 0.0826% at 60 ms, against 0.4961% and 0.0056% at 1.2 ms.

### ss_cold

| End of period | BPQ-VBP (mV) | CPQ-VCP (mV) | CNQ-VCN (mV) | I(VDDO) (uA) | I(VSSO) (uA) | THD (%) | k_dev (%) |
|---|---|---|---|---|---|---|---|
| 0, operating point | -0.0115 | -0.0158 | -0.0192 | 4.8073 | 4.8153 | | |
| 0.2 ms | -1.7357 | -1.5490 | -1.6724 | 5.2141 | 5.0366 | 14.4586 | 6.6551 |
| 0.6 ms | -0.9219 | -0.1327 | -0.0676 | 5.1460 | 5.1553 | 4.5497 | 2.2249 |
| 1.2 ms | -0.5691 | 0.8976 | 1.1482 | 5.1104 | 5.1195 | 0.7084 | 0.0126 |
| 2 ms | -0.1261 | 1.8887 | 2.2980 | 5.0668 | 5.0757 | 0.7225 | 0.0173 |
| 5 ms | 1.2739 | 3.7144 | 4.3408 | 4.9346 | 4.9432 | 0.7657 | 0.0318 |
| 10 ms | 2.8931 | 4.7407 | 5.4108 | 4.7893 | 4.7975 | 0.8160 | 0.0490 |
| 20 ms | 4.6015 | 5.5160 | 6.1878 | 4.6423 | 4.6501 | 0.8713 | 0.0683 |
| 30 ms | 5.3428 | 5.8409 | 6.5138 | 4.5804 | 4.5879 | 0.8962 | 0.0771 |
| 40 ms | 5.6750 | 5.9849 | 6.6597 | 4.5529 | 4.5604 | 0.9075 | 0.0811 |
| 45 ms | 5.7651 | 6.0267 | 6.7009 | 4.5455 | 4.5530 | 0.9106 | 0.0822 |
| 60 ms | 5.8944 | 6.0809 | 6.7560 | 4.5349 | 4.5423 | 0.9151 | 0.0838 |

- After 1.2 ms the mean current of either half moves by up to 11.27% of its value at 1.2 ms.
- At 40 ms, the end of the large bench's record, either half is within 0.40% of its current at 60 ms.
- THD and k_dev of the last four periods read 0.9151% and 0.0838% at 60 ms, against 0.7084% and 0.0126% at 1.2 ms.

### ff_hot

| End of period | BPQ-VBP (mV) | CPQ-VCP (mV) | CNQ-VCN (mV) | I(VDDO) (uA) | I(VSSO) (uA) | THD (%) | k_dev (%) |
|---|---|---|---|---|---|---|---|
| 0, operating point | -0.0118 | -0.0203 | -0.0095 | 4.7747 | 4.7875 | | |
| 0.2 ms | -1.0565 | -0.9049 | -1.0052 | 5.0451 | 4.9286 | 13.4447 | 5.9219 |
| 0.6 ms | -0.1611 | 0.6261 | 0.8220 | 4.9756 | 4.9894 | 4.2640 | 1.9795 |
| 1.2 ms | 0.2924 | 1.5635 | 1.9786 | 4.9354 | 4.9490 | 0.3639 | 0.0109 |
| 2 ms | 0.8127 | 2.2470 | 2.7838 | 4.8903 | 4.9035 | 0.3707 | 0.0156 |
| 5 ms | 2.1195 | 3.1061 | 3.6970 | 4.7796 | 4.7923 | 0.3873 | 0.0277 |
| 10 ms | 3.0633 | 3.4951 | 4.0690 | 4.7016 | 4.7139 | 0.3995 | 0.0368 |
| 20 ms | 3.5053 | 3.6690 | 4.2329 | 4.6656 | 4.6777 | 0.4053 | 0.0411 |
| 30 ms | 3.5594 | 3.6908 | 4.2537 | 4.6612 | 4.6733 | 0.4061 | 0.0417 |
| 40 ms | 3.5659 | 3.6934 | 4.2561 | 4.6607 | 4.6727 | 0.4061 | 0.0417 |
| 45 ms | 3.5666 | 3.6936 | 4.2564 | 4.6606 | 4.6727 | 0.4062 | 0.0417 |
| 60 ms | 3.5669 | 3.6937 | 4.2565 | 4.6606 | 4.6727 | 0.4062 | 0.0417 |

- After 1.2 ms the mean current of either half moves by up to 5.58% of its value at 1.2 ms.
- At 40 ms, the end of the large bench's record, either half is within 0.00% of its current at 60 ms.
- THD and k_dev of the last four periods read 0.4062% and 0.0417% at 60 ms, against 0.3639% and 0.0109% at 1.2 ms.

## Large bench

Up to 1.2 ms the drift bench is the large bench as first written (a 1.2 ms record on a 0.2 us step), so its figures over the four periods that end at 1.2 ms are that bench's figures. The drift bench's figures at the end of the large bench's present record (40 ms) follow, and then `signoff sim` of benches/large.sp as it stands, with the time of each run on one core.

| Corner | drift, 1.2 ms: THD, k_dev (%) | drift, 40 ms: THD, k_dev (%) | large bench: THD, k_dev (%) | large bench run |
|---|---|---|---|---|
| tt | 0.5864, 0.0147 | 0.6907, 0.0648 | 0.6892, 0.0622 | 195 s |
| ss_hot | 0.4961, 0.0056 | 0.5945, 0.0775 | 0.5921, 0.0735 | 200 s |
| ss_cold | 0.7084, 0.0126 | 0.9075, 0.0811 | 0.9017, 0.0771 | 207 s |
| ff_hot | 0.3639, 0.0109 | 0.4061, 0.0417 | 0.4058, 0.0396 | 196 s |

## Failures and errors

None.

## Simulations

| Command | Exit | Wall time |
|---|---|---|
| `signoff sim benches/long.toml drift --corner tt,ss_hot,ss_cold,ff_hot --samples 0 -j 2 --out build/work/runs/drift` | 0 | 1399 s |
| `signoff sim benches/long.toml large --corner tt,ss_hot,ss_cold,ff_hot --samples 0 -j 2 --out build/work/runs/drift_large` | 0 | 405 s |
