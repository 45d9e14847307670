* Calibration counter
.subckt cal_counter clk cnt_en clear count11 count10 count9 count8 count7 count6 count5 count4
+ count3 count2 count1 count0 vdd vss

* clock gate, idles high
* devices are 1 fin, the minimum, unless noted: the first stage still counts at 8 GHz at ss_hot
Ng1 cnt_en_b cnt_en vdd vdd pmos_lvt nfin=1
Ng2 cnt_en_b cnt_en vss vss nmos_lvt nfin=1
* clk sits next to vdd and enable next to the output, so no stack node floats while gated
* 2 fins: three PMOS in series
Ng3 g1 clk vdd vdd pmos_lvt nfin=2
Ng4 g2 clear g1 vdd pmos_lvt nfin=2
Ng5 gclkb cnt_en_b g2 vdd pmos_lvt nfin=2
Ng6 gclkb cnt_en_b vss vss nmos_lvt nfin=1
Ng7 gclkb clear vss vss nmos_lvt nfin=1
Ng8 gclkb clk vss vss nmos_lvt nfin=1
Ng9 gclk gclkb vdd vdd pmos_lvt nfin=1
Ng10 gclk gclkb vss vss nmos_lvt nfin=1

* toggle stages, static master-slave, each clocked by the fall of the bit below
* clear forces the gated clock high and pulls each held master node low, so every bit clears whatever clk does
* bit 0
N0a master0 gclkb count0_b vss nmos_lvt nfin=1
N0b master0 gclk count0_b vdd pmos_lvt nfin=1
N0c master0_b master0 vdd vdd pmos_lvt nfin=1
N0d master0_b master0 vss vss nmos_lvt nfin=1
N0e master0_fb master0_b vdd vdd pmos_lvt nfin=1
N0f master0_fb master0_b vss vss nmos_lvt nfin=1
N0g master0 gclk master0_fb vss nmos_lvt nfin=1
N0h master0 gclkb master0_fb vdd pmos_lvt nfin=1
N0i master0 clear vss vss nmos_lvt nfin=1
N0j slave0 gclk master0_b vss nmos_lvt nfin=1
N0k slave0 gclkb master0_b vdd pmos_lvt nfin=1
N0l count0 slave0 vdd vdd pmos_lvt nfin=1
N0m count0 slave0 vss vss nmos_lvt nfin=1
N0n count0_b count0 vdd vdd pmos_lvt nfin=1
N0o count0_b count0 vss vss nmos_lvt nfin=1
N0p slave0 gclkb count0_b vss nmos_lvt nfin=1
N0q slave0 gclk count0_b vdd pmos_lvt nfin=1

* bit 1
N1a master1 count0 count1_b vss nmos_lvt nfin=1
N1b master1 count0_b count1_b vdd pmos_lvt nfin=1
N1c master1_b master1 vdd vdd pmos_lvt nfin=1
N1d master1_b master1 vss vss nmos_lvt nfin=1
N1e master1_fb master1_b vdd vdd pmos_lvt nfin=1
N1f master1_fb master1_b vss vss nmos_lvt nfin=1
N1g master1 count0_b master1_fb vss nmos_lvt nfin=1
N1h master1 count0 master1_fb vdd pmos_lvt nfin=1
N1i master1 clear vss vss nmos_lvt nfin=1
N1j slave1 count0_b master1_b vss nmos_lvt nfin=1
N1k slave1 count0 master1_b vdd pmos_lvt nfin=1
N1l count1 slave1 vdd vdd pmos_lvt nfin=1
N1m count1 slave1 vss vss nmos_lvt nfin=1
N1n count1_b count1 vdd vdd pmos_lvt nfin=1
N1o count1_b count1 vss vss nmos_lvt nfin=1
N1p slave1 count0 count1_b vss nmos_lvt nfin=1
N1q slave1 count0_b count1_b vdd pmos_lvt nfin=1

* bit 2
N2a master2 count1 count2_b vss nmos_lvt nfin=1
N2b master2 count1_b count2_b vdd pmos_lvt nfin=1
N2c master2_b master2 vdd vdd pmos_lvt nfin=1
N2d master2_b master2 vss vss nmos_lvt nfin=1
N2e master2_fb master2_b vdd vdd pmos_lvt nfin=1
N2f master2_fb master2_b vss vss nmos_lvt nfin=1
N2g master2 count1_b master2_fb vss nmos_lvt nfin=1
N2h master2 count1 master2_fb vdd pmos_lvt nfin=1
N2i master2 clear vss vss nmos_lvt nfin=1
N2j slave2 count1_b master2_b vss nmos_lvt nfin=1
N2k slave2 count1 master2_b vdd pmos_lvt nfin=1
N2l count2 slave2 vdd vdd pmos_lvt nfin=1
N2m count2 slave2 vss vss nmos_lvt nfin=1
N2n count2_b count2 vdd vdd pmos_lvt nfin=1
N2o count2_b count2 vss vss nmos_lvt nfin=1
N2p slave2 count1 count2_b vss nmos_lvt nfin=1
N2q slave2 count1_b count2_b vdd pmos_lvt nfin=1

* bit 3
N3a master3 count2 count3_b vss nmos_lvt nfin=1
N3b master3 count2_b count3_b vdd pmos_lvt nfin=1
N3c master3_b master3 vdd vdd pmos_lvt nfin=1
N3d master3_b master3 vss vss nmos_lvt nfin=1
N3e master3_fb master3_b vdd vdd pmos_lvt nfin=1
N3f master3_fb master3_b vss vss nmos_lvt nfin=1
N3g master3 count2_b master3_fb vss nmos_lvt nfin=1
N3h master3 count2 master3_fb vdd pmos_lvt nfin=1
N3i master3 clear vss vss nmos_lvt nfin=1
N3j slave3 count2_b master3_b vss nmos_lvt nfin=1
N3k slave3 count2 master3_b vdd pmos_lvt nfin=1
N3l count3 slave3 vdd vdd pmos_lvt nfin=1
N3m count3 slave3 vss vss nmos_lvt nfin=1
N3n count3_b count3 vdd vdd pmos_lvt nfin=1
N3o count3_b count3 vss vss nmos_lvt nfin=1
N3p slave3 count2 count3_b vss nmos_lvt nfin=1
N3q slave3 count2_b count3_b vdd pmos_lvt nfin=1

* bit 4
N4a master4 count3 count4_b vss nmos_lvt nfin=1
N4b master4 count3_b count4_b vdd pmos_lvt nfin=1
N4c master4_b master4 vdd vdd pmos_lvt nfin=1
N4d master4_b master4 vss vss nmos_lvt nfin=1
N4e master4_fb master4_b vdd vdd pmos_lvt nfin=1
N4f master4_fb master4_b vss vss nmos_lvt nfin=1
N4g master4 count3_b master4_fb vss nmos_lvt nfin=1
N4h master4 count3 master4_fb vdd pmos_lvt nfin=1
N4i master4 clear vss vss nmos_lvt nfin=1
N4j slave4 count3_b master4_b vss nmos_lvt nfin=1
N4k slave4 count3 master4_b vdd pmos_lvt nfin=1
N4l count4 slave4 vdd vdd pmos_lvt nfin=1
N4m count4 slave4 vss vss nmos_lvt nfin=1
N4n count4_b count4 vdd vdd pmos_lvt nfin=1
N4o count4_b count4 vss vss nmos_lvt nfin=1
N4p slave4 count3 count4_b vss nmos_lvt nfin=1
N4q slave4 count3_b count4_b vdd pmos_lvt nfin=1

* bit 5
N5a master5 count4 count5_b vss nmos_lvt nfin=1
N5b master5 count4_b count5_b vdd pmos_lvt nfin=1
N5c master5_b master5 vdd vdd pmos_lvt nfin=1
N5d master5_b master5 vss vss nmos_lvt nfin=1
N5e master5_fb master5_b vdd vdd pmos_lvt nfin=1
N5f master5_fb master5_b vss vss nmos_lvt nfin=1
N5g master5 count4_b master5_fb vss nmos_lvt nfin=1
N5h master5 count4 master5_fb vdd pmos_lvt nfin=1
N5i master5 clear vss vss nmos_lvt nfin=1
N5j slave5 count4_b master5_b vss nmos_lvt nfin=1
N5k slave5 count4 master5_b vdd pmos_lvt nfin=1
N5l count5 slave5 vdd vdd pmos_lvt nfin=1
N5m count5 slave5 vss vss nmos_lvt nfin=1
N5n count5_b count5 vdd vdd pmos_lvt nfin=1
N5o count5_b count5 vss vss nmos_lvt nfin=1
N5p slave5 count4 count5_b vss nmos_lvt nfin=1
N5q slave5 count4_b count5_b vdd pmos_lvt nfin=1

* bit 6
N6a master6 count5 count6_b vss nmos_lvt nfin=1
N6b master6 count5_b count6_b vdd pmos_lvt nfin=1
N6c master6_b master6 vdd vdd pmos_lvt nfin=1
N6d master6_b master6 vss vss nmos_lvt nfin=1
N6e master6_fb master6_b vdd vdd pmos_lvt nfin=1
N6f master6_fb master6_b vss vss nmos_lvt nfin=1
N6g master6 count5_b master6_fb vss nmos_lvt nfin=1
N6h master6 count5 master6_fb vdd pmos_lvt nfin=1
N6i master6 clear vss vss nmos_lvt nfin=1
N6j slave6 count5_b master6_b vss nmos_lvt nfin=1
N6k slave6 count5 master6_b vdd pmos_lvt nfin=1
N6l count6 slave6 vdd vdd pmos_lvt nfin=1
N6m count6 slave6 vss vss nmos_lvt nfin=1
N6n count6_b count6 vdd vdd pmos_lvt nfin=1
N6o count6_b count6 vss vss nmos_lvt nfin=1
N6p slave6 count5 count6_b vss nmos_lvt nfin=1
N6q slave6 count5_b count6_b vdd pmos_lvt nfin=1

* bit 7
N7a master7 count6 count7_b vss nmos_lvt nfin=1
N7b master7 count6_b count7_b vdd pmos_lvt nfin=1
N7c master7_b master7 vdd vdd pmos_lvt nfin=1
N7d master7_b master7 vss vss nmos_lvt nfin=1
N7e master7_fb master7_b vdd vdd pmos_lvt nfin=1
N7f master7_fb master7_b vss vss nmos_lvt nfin=1
N7g master7 count6_b master7_fb vss nmos_lvt nfin=1
N7h master7 count6 master7_fb vdd pmos_lvt nfin=1
N7i master7 clear vss vss nmos_lvt nfin=1
N7j slave7 count6_b master7_b vss nmos_lvt nfin=1
N7k slave7 count6 master7_b vdd pmos_lvt nfin=1
N7l count7 slave7 vdd vdd pmos_lvt nfin=1
N7m count7 slave7 vss vss nmos_lvt nfin=1
N7n count7_b count7 vdd vdd pmos_lvt nfin=1
N7o count7_b count7 vss vss nmos_lvt nfin=1
N7p slave7 count6 count7_b vss nmos_lvt nfin=1
N7q slave7 count6_b count7_b vdd pmos_lvt nfin=1

* bit 8
N8a master8 count7 count8_b vss nmos_lvt nfin=1
N8b master8 count7_b count8_b vdd pmos_lvt nfin=1
N8c master8_b master8 vdd vdd pmos_lvt nfin=1
N8d master8_b master8 vss vss nmos_lvt nfin=1
N8e master8_fb master8_b vdd vdd pmos_lvt nfin=1
N8f master8_fb master8_b vss vss nmos_lvt nfin=1
N8g master8 count7_b master8_fb vss nmos_lvt nfin=1
N8h master8 count7 master8_fb vdd pmos_lvt nfin=1
N8i master8 clear vss vss nmos_lvt nfin=1
N8j slave8 count7_b master8_b vss nmos_lvt nfin=1
N8k slave8 count7 master8_b vdd pmos_lvt nfin=1
N8l count8 slave8 vdd vdd pmos_lvt nfin=1
N8m count8 slave8 vss vss nmos_lvt nfin=1
N8n count8_b count8 vdd vdd pmos_lvt nfin=1
N8o count8_b count8 vss vss nmos_lvt nfin=1
N8p slave8 count7 count8_b vss nmos_lvt nfin=1
N8q slave8 count7_b count8_b vdd pmos_lvt nfin=1

* bit 9
N9a master9 count8 count9_b vss nmos_lvt nfin=1
N9b master9 count8_b count9_b vdd pmos_lvt nfin=1
N9c master9_b master9 vdd vdd pmos_lvt nfin=1
N9d master9_b master9 vss vss nmos_lvt nfin=1
N9e master9_fb master9_b vdd vdd pmos_lvt nfin=1
N9f master9_fb master9_b vss vss nmos_lvt nfin=1
N9g master9 count8_b master9_fb vss nmos_lvt nfin=1
N9h master9 count8 master9_fb vdd pmos_lvt nfin=1
N9i master9 clear vss vss nmos_lvt nfin=1
N9j slave9 count8_b master9_b vss nmos_lvt nfin=1
N9k slave9 count8 master9_b vdd pmos_lvt nfin=1
N9l count9 slave9 vdd vdd pmos_lvt nfin=1
N9m count9 slave9 vss vss nmos_lvt nfin=1
N9n count9_b count9 vdd vdd pmos_lvt nfin=1
N9o count9_b count9 vss vss nmos_lvt nfin=1
N9p slave9 count8 count9_b vss nmos_lvt nfin=1
N9q slave9 count8_b count9_b vdd pmos_lvt nfin=1

* bit 10
N10a master10 count9 count10_b vss nmos_lvt nfin=1
N10b master10 count9_b count10_b vdd pmos_lvt nfin=1
N10c master10_b master10 vdd vdd pmos_lvt nfin=1
N10d master10_b master10 vss vss nmos_lvt nfin=1
N10e master10_fb master10_b vdd vdd pmos_lvt nfin=1
N10f master10_fb master10_b vss vss nmos_lvt nfin=1
N10g master10 count9_b master10_fb vss nmos_lvt nfin=1
N10h master10 count9 master10_fb vdd pmos_lvt nfin=1
N10i master10 clear vss vss nmos_lvt nfin=1
N10j slave10 count9_b master10_b vss nmos_lvt nfin=1
N10k slave10 count9 master10_b vdd pmos_lvt nfin=1
N10l count10 slave10 vdd vdd pmos_lvt nfin=1
N10m count10 slave10 vss vss nmos_lvt nfin=1
N10n count10_b count10 vdd vdd pmos_lvt nfin=1
N10o count10_b count10 vss vss nmos_lvt nfin=1
N10p slave10 count9 count10_b vss nmos_lvt nfin=1
N10q slave10 count9_b count10_b vdd pmos_lvt nfin=1

* bit 11
N11a master11 count10 count11_b vss nmos_lvt nfin=1
N11b master11 count10_b count11_b vdd pmos_lvt nfin=1
N11c master11_b master11 vdd vdd pmos_lvt nfin=1
N11d master11_b master11 vss vss nmos_lvt nfin=1
N11e master11_fb master11_b vdd vdd pmos_lvt nfin=1
N11f master11_fb master11_b vss vss nmos_lvt nfin=1
N11g master11 count10_b master11_fb vss nmos_lvt nfin=1
N11h master11 count10 master11_fb vdd pmos_lvt nfin=1
N11i master11 clear vss vss nmos_lvt nfin=1
N11j slave11 count10_b master11_b vss nmos_lvt nfin=1
N11k slave11 count10 master11_b vdd pmos_lvt nfin=1
N11l count11 slave11 vdd vdd pmos_lvt nfin=1
N11m count11 slave11 vss vss nmos_lvt nfin=1
N11n count11_b count11 vdd vdd pmos_lvt nfin=1
N11o count11_b count11 vss vss nmos_lvt nfin=1
N11p slave11 count10 count11_b vss nmos_lvt nfin=1
N11q slave11 count10_b count11_b vdd pmos_lvt nfin=1

* wire load
Cw_cnt_en_b cnt_en_b vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_gclkb gclkb vss {cwire}
Cw_gclk gclk vss {cwire}
Cw_master0 master0 vss {cwire}
Cw_master0_b master0_b vss {cwire}
Cw_master0_fb master0_fb vss {cwire}
Cw_slave0 slave0 vss {cwire}
Cw_count0_b count0_b vss {cwire}
Cw_master1 master1 vss {cwire}
Cw_master1_b master1_b vss {cwire}
Cw_master1_fb master1_fb vss {cwire}
Cw_slave1 slave1 vss {cwire}
Cw_count1_b count1_b vss {cwire}
Cw_master2 master2 vss {cwire}
Cw_master2_b master2_b vss {cwire}
Cw_master2_fb master2_fb vss {cwire}
Cw_slave2 slave2 vss {cwire}
Cw_count2_b count2_b vss {cwire}
Cw_master3 master3 vss {cwire}
Cw_master3_b master3_b vss {cwire}
Cw_master3_fb master3_fb vss {cwire}
Cw_slave3 slave3 vss {cwire}
Cw_count3_b count3_b vss {cwire}
Cw_master4 master4 vss {cwire}
Cw_master4_b master4_b vss {cwire}
Cw_master4_fb master4_fb vss {cwire}
Cw_slave4 slave4 vss {cwire}
Cw_count4_b count4_b vss {cwire}
Cw_master5 master5 vss {cwire}
Cw_master5_b master5_b vss {cwire}
Cw_master5_fb master5_fb vss {cwire}
Cw_slave5 slave5 vss {cwire}
Cw_count5_b count5_b vss {cwire}
Cw_master6 master6 vss {cwire}
Cw_master6_b master6_b vss {cwire}
Cw_master6_fb master6_fb vss {cwire}
Cw_slave6 slave6 vss {cwire}
Cw_count6_b count6_b vss {cwire}
Cw_master7 master7 vss {cwire}
Cw_master7_b master7_b vss {cwire}
Cw_master7_fb master7_fb vss {cwire}
Cw_slave7 slave7 vss {cwire}
Cw_count7_b count7_b vss {cwire}
Cw_master8 master8 vss {cwire}
Cw_master8_b master8_b vss {cwire}
Cw_master8_fb master8_fb vss {cwire}
Cw_slave8 slave8 vss {cwire}
Cw_count8_b count8_b vss {cwire}
Cw_master9 master9 vss {cwire}
Cw_master9_b master9_b vss {cwire}
Cw_master9_fb master9_fb vss {cwire}
Cw_slave9 slave9 vss {cwire}
Cw_count9_b count9_b vss {cwire}
Cw_master10 master10 vss {cwire}
Cw_master10_b master10_b vss {cwire}
Cw_master10_fb master10_fb vss {cwire}
Cw_slave10 slave10 vss {cwire}
Cw_count10_b count10_b vss {cwire}
Cw_master11 master11 vss {cwire}
Cw_master11_b master11_b vss {cwire}
Cw_master11_fb master11_fb vss {cwire}
Cw_slave11 slave11 vss {cwire}
Cw_count11_b count11_b vss {cwire}
.ends cal_counter
