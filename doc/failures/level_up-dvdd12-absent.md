# Level shifters floating without DVDD12

With DVDD12 at 0 V and AVDD33 up, every level_up output sat at 0.56 to 0.97 V. Both pull-down NMOS of the cross-coupled pair are driven from DVDD12, so with DVDD12 gone nothing set the pair. The PD complement at 0.8 V half-opened the bias start-up path and the macro drew 6.6 uA from AVDD33, and the comparators saw TM high. When DVDD12 dropped out while the macro ran, the pair kept its last state, so the macro stayed on (8.6 uA, TM still high).

PD now has its own shifter, level_up_pd, with a 0.3u/60u PMOS from AVDD33 onto pd33 whose gate is on DVDD12. It pulls pd33 up once DVDD12 is gone, and draws 0.16 uA only while PD is low. The other six shifters take pd33 and pdb33: a footer on pdb33 cuts their pull-downs and an NMOS on pd33 forces OUT low, so TM and the code read low in power-down and without DVDD12, with no static current. In the level_up design bench (make block, schematic) the seven shifters draw 14 pA (tt) to 205 pA (fast_hot) from AVDD33 without DVDD12, and pd33 is up 0.8 to 0.9 us after DVDD12 starts to fall. In the whole macro the AVDD33 current with DVDD12 at 0 V after it ran is 0.10 nA at tt (iq bench in the whole .ci/run, schematic).
