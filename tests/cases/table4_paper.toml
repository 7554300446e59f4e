# Table 4 of the reference paper, "Reducing thermally induced interconnect coupling noise in nanometer CMOS
# technologies", section 5, as printed: the drivers (aggressor and victim size), the line and coupled lengths, and the
# switching crosstalk at the cool and hot temperature of the paper, 25 and 125 C, with its TICN, in mV at the paper's
# VDD of 0.8 V (section 3). The paper's last two columns belong to its transmission-gate filter, which we have not
# built, and are left out. Each crosstalk and TICN is rounded to 1 mV on its own, so the TICN of cases 3, 6, 10 and 13
# lies 1 mV from the difference of the printed crosstalks.
source = "Table 4 of \"Reducing thermally induced interconnect coupling noise in nanometer CMOS technologies\", section 5"
cases = 14
cool_c = 25.0
hot_c = 125.0
vdd_v = 0.8

[case.1]
aggressor = "10X"
victim = "1X"
length_um = 1000
coupled_length_um = 600
crosstalk_cool_mv = 571
crosstalk_hot_mv = 636
ticn_mv = 65

[case.2]
aggressor = "10X"
victim = "2X"
length_um = 1000
coupled_length_um = 700
crosstalk_cool_mv = 527
crosstalk_hot_mv = 603
ticn_mv = 76

[case.3]
aggressor = "10X"
victim = "2X"
length_um = 1000
coupled_length_um = 600
crosstalk_cool_mv = 504
crosstalk_hot_mv = 578
ticn_mv = 73

[case.4]
aggressor = "10X"
victim = "2X"
length_um = 1000
coupled_length_um = 800
crosstalk_cool_mv = 545
crosstalk_hot_mv = 622
ticn_mv = 77

[case.5]
aggressor = "10X"
victim = "3X"
length_um = 1000
coupled_length_um = 600
crosstalk_cool_mv = 470
crosstalk_hot_mv = 543
ticn_mv = 73

[case.6]
aggressor = "10X"
victim = "3X"
length_um = 1000
coupled_length_um = 700
crosstalk_cool_mv = 491
crosstalk_hot_mv = 566
ticn_mv = 76

[case.7]
aggressor = "10X"
victim = "3X"
length_um = 1000
coupled_length_um = 800
crosstalk_cool_mv = 507
crosstalk_hot_mv = 585
ticn_mv = 78

[case.8]
aggressor = "20X"
victim = "3X"
length_um = 1000
coupled_length_um = 700
crosstalk_cool_mv = 503
crosstalk_hot_mv = 578
ticn_mv = 75

[case.9]
aggressor = "20X"
victim = "3X"
length_um = 1000
coupled_length_um = 400
crosstalk_cool_mv = 422
crosstalk_hot_mv = 487
ticn_mv = 65

[case.10]
aggressor = "20X"
victim = "3X"
length_um = 1000
coupled_length_um = 500
crosstalk_cool_mv = 456
crosstalk_hot_mv = 525
ticn_mv = 70

[case.11]
aggressor = "20X"
victim = "3X"
length_um = 1000
coupled_length_um = 600
crosstalk_cool_mv = 483
crosstalk_hot_mv = 555
ticn_mv = 72

[case.12]
aggressor = "10X"
victim = "2X"
length_um = 700
coupled_length_um = 300
crosstalk_cool_mv = 462
crosstalk_hot_mv = 529
ticn_mv = 67

[case.13]
aggressor = "10X"
victim = "2X"
length_um = 700
coupled_length_um = 500
crosstalk_cool_mv = 590
crosstalk_hot_mv = 668
ticn_mv = 77

[case.14]
aggressor = "5X"
victim = "2X"
length_um = 700
coupled_length_um = 500
crosstalk_cool_mv = 557
crosstalk_hot_mv = 640
ticn_mv = 83
