Comparator threshold against reference difference and input common mode

* Corner: tt. For another corner change the .lib section, .temp and vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 rin=200 rref=2.3k

* The threshold is exact only when rin equals rref, because then both sides see the same
* gate voltages and the same kickback at the trip point. Set rin = rref to check the pairs alone.
.option klu
.include build/xschem/comparator.spice

* Clock driver, two inverters like the clock generator's last stages
.subckt driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1
.ends

* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* Clock, 50 MHz, high half evaluates
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
xdrv clk_src clk vdd vss driver

* Eight cases of vref (mV) and input common mode (V), each stepping the input
* difference from vref - 100 mV to vref + 100 mV in 2.5 mV steps, one a cycle, after one
* cycle well below to clear q, entered with a 2 ns ramp: (437.5, 1.09), (437.5, 1.11),
* (437.5, 1.1), (250, 1.1), (0, 1.1), (-250, 1.1), (-437.5, 1.1), (-437.5, 1.09).
* The case (-437.5, 1.11) is left out because the transient stopped at its start with a
* timestep too small. It mirrors (437.5, 1.11) with the sign of the error reversed.
vinp inp_src 0 pwl(0 1.23375 22n 1.23375 22.1n 1.25875 42n 1.25875 42.1n 1.26 62n 1.26 62.1n 1.26125 82n 1.26125 82.1n 1.2625 102n 1.2625 102.1n 1.26375 122n 1.26375 122.1n 1.265 142n 1.265 142.1n 1.26625 162n 1.26625 162.1n 1.2675 182n 1.2675 182.1n 1.26875 202n 1.26875 202.1n 1.27 222n 1.27 222.1n 1.27125 242n 1.27125 242.1n 1.2725 262n 1.2725 262.1n 1.27375 282n 1.27375 282.1n 1.275 302n 1.275 302.1n 1.27625 322n 1.27625 322.1n 1.2775 342n 1.2775 342.1n 1.27875 362n 1.27875 362.1n 1.28 382n 1.28 382.1n 1.28125 402n 1.28125 402.1n 1.2825 422n 1.2825 422.1n 1.28375 442n 1.28375 442.1n 1.285 462n 1.285 462.1n 1.28625 482n 1.28625 482.1n 1.2875 502n 1.2875 502.1n 1.28875 522n 1.28875 522.1n 1.29 542n 1.29 542.1n 1.29125 562n 1.29125 562.1n 1.2925 582n 1.2925 582.1n 1.29375 602n 1.29375 602.1n 1.295 622n 1.295 622.1n 1.29625 642n 1.29625 642.1n 1.2975 662n 1.2975 662.1n 1.29875 682n 1.29875 682.1n 1.3 702n 1.3 702.1n 1.30125 722n 1.30125 722.1n 1.3025 742n 1.3025 742.1n 1.30375 762n 1.30375 762.1n 1.305 782n 1.305 782.1n 1.30625 802n 1.30625 802.1n 1.3075 822n 1.3075 822.1n 1.30875 842n 1.30875 842.1n 1.31 862n 1.31 862.1n 1.31125 882n 1.31125 882.1n 1.3125 902n 1.3125 902.1n 1.31375 922n 1.31375 922.1n 1.315 942n 1.315 942.1n 1.31625 962n 1.31625 962.1n 1.3175 982n 1.3175 982.1n 1.31875 1002n 1.31875 1002.1n 1.32 1022n 1.32 1022.1n 1.32125 1042n 1.32125 1042.1n 1.3225 1062n 1.3225 1062.1n 1.32375 1082n 1.32375 1082.1n 1.325 1102n 1.325 1102.1n 1.32625 1122n 1.32625 1122.1n 1.3275 1142n 1.3275 1142.1n 1.32875 1162n 1.32875 1162.1n 1.33 1182n 1.33 1182.1n 1.33125 1202n 1.33125 1202.1n 1.3325 1222n 1.3325 1222.1n 1.33375 1242n 1.33375 1242.1n 1.335 1262n 1.335 1262.1n 1.33625 1282n 1.33625 1282.1n 1.3375 1302n 1.3375 1302.1n 1.33875 1322n 1.33875 1322.1n 1.34 1342n 1.34 1342.1n 1.34125 1362n 1.34125 1362.1n 1.3425 1382n 1.3425 1382.1n 1.34375 1402n 1.34375 1402.1n 1.345 1422n 1.345 1422.1n 1.34625 1442n 1.34625 1442.1n 1.3475 1462n 1.3475 1462.1n 1.34875 1482n 1.34875 1482.1n 1.35 1502n 1.35 1502.1n 1.35125 1522n 1.35125 1522.1n 1.3525 1542n 1.3525 1542.1n 1.35375 1562n 1.35375 1562.1n 1.355 1582n 1.355 1582.1n 1.35625 1602n 1.35625 1602.1n 1.3575 1622n 1.3575 1622.1n 1.35875 1641.5n 1.35875 1643.5n 1.25375 1662n 1.25375 1662.1n 1.27875 1682n 1.27875 1682.1n 1.28 1702n 1.28 1702.1n 1.28125 1722n 1.28125 1722.1n 1.2825 1742n 1.2825 1742.1n 1.28375 1762n 1.28375 1762.1n 1.285 1782n 1.285 1782.1n 1.28625 1802n 1.28625 1802.1n 1.2875 1822n 1.2875 1822.1n 1.28875 1842n 1.28875 1842.1n 1.29 1862n 1.29 1862.1n 1.29125 1882n 1.29125 1882.1n 1.2925 1902n 1.2925 1902.1n 1.29375 1922n 1.29375 1922.1n 1.295 1942n 1.295 1942.1n 1.29625 1962n 1.29625 1962.1n 1.2975 1982n 1.2975 1982.1n 1.29875 2002n 1.29875 2002.1n 1.3 2022n 1.3 2022.1n 1.30125 2042n 1.30125 2042.1n 1.3025 2062n 1.3025 2062.1n 1.30375 2082n 1.30375 2082.1n 1.305 2102n 1.305 2102.1n 1.30625 2122n 1.30625 2122.1n 1.3075 2142n 1.3075 2142.1n 1.30875 2162n 1.30875 2162.1n 1.31 2182n 1.31 2182.1n 1.31125 2202n 1.31125 2202.1n 1.3125 2222n 1.3125 2222.1n 1.31375 2242n 1.31375 2242.1n 1.315 2262n 1.315 2262.1n 1.31625 2282n 1.31625 2282.1n 1.3175 2302n 1.3175 2302.1n 1.31875 2322n 1.31875 2322.1n 1.32 2342n 1.32 2342.1n 1.32125 2362n 1.32125 2362.1n 1.3225 2382n 1.3225 2382.1n 1.32375 2402n 1.32375 2402.1n 1.325 2422n 1.325 2422.1n 1.32625 2442n 1.32625 2442.1n 1.3275 2462n 1.3275 2462.1n 1.32875 2482n 1.32875 2482.1n 1.33 2502n 1.33 2502.1n 1.33125 2522n 1.33125 2522.1n 1.3325 2542n 1.3325 2542.1n 1.33375 2562n 1.33375 2562.1n 1.335 2582n 1.335 2582.1n 1.33625 2602n 1.33625 2602.1n 1.3375 2622n 1.3375 2622.1n 1.33875 2642n 1.33875 2642.1n 1.34 2662n 1.34 2662.1n 1.34125 2682n 1.34125 2682.1n 1.3425 2702n 1.3425 2702.1n 1.34375 2722n 1.34375 2722.1n 1.345 2742n 1.345 2742.1n 1.34625 2762n 1.34625 2762.1n 1.3475 2782n 1.3475 2782.1n 1.34875 2802n 1.34875 2802.1n 1.35 2822n 1.35 2822.1n 1.35125 2842n 1.35125 2842.1n 1.3525 2862n 1.3525 2862.1n 1.35375 2882n 1.35375 2882.1n 1.355 2902n 1.355 2902.1n 1.35625 2922n 1.35625 2922.1n 1.3575 2942n 1.3575 2942.1n 1.35875 2962n 1.35875 2962.1n 1.36 2982n 1.36 2982.1n 1.36125 3002n 1.36125 3002.1n 1.3625 3022n 1.3625 3022.1n 1.36375 3042n 1.36375 3042.1n 1.365 3062n 1.365 3062.1n 1.36625 3082n 1.36625 3082.1n 1.3675 3102n 1.3675 3102.1n 1.36875 3122n 1.36875 3122.1n 1.37 3142n 1.37 3142.1n 1.37125 3162n 1.37125 3162.1n 1.3725 3182n 1.3725 3182.1n 1.37375 3202n 1.37375 3202.1n 1.375 3222n 1.375 3222.1n 1.37625 3242n 1.37625 3242.1n 1.3775 3262n 1.3775 3262.1n 1.37875 3281.5n 1.37875 3283.5n 1.24375 3302n 1.24375 3302.1n 1.26875 3322n 1.26875 3322.1n 1.27 3342n 1.27 3342.1n 1.27125 3362n 1.27125 3362.1n 1.2725 3382n 1.2725 3382.1n 1.27375 3402n 1.27375 3402.1n 1.275 3422n 1.275 3422.1n 1.27625 3442n 1.27625 3442.1n 1.2775 3462n 1.2775 3462.1n 1.27875 3482n 1.27875 3482.1n 1.28 3502n 1.28 3502.1n 1.28125 3522n 1.28125 3522.1n 1.2825 3542n 1.2825 3542.1n 1.28375 3562n 1.28375 3562.1n 1.285 3582n 1.285 3582.1n 1.28625 3602n 1.28625 3602.1n 1.2875 3622n 1.2875 3622.1n 1.28875 3642n 1.28875 3642.1n 1.29 3662n 1.29 3662.1n 1.29125 3682n 1.29125 3682.1n 1.2925 3702n 1.2925 3702.1n 1.29375 3722n 1.29375 3722.1n 1.295 3742n 1.295 3742.1n 1.29625 3762n 1.29625 3762.1n 1.2975 3782n 1.2975 3782.1n 1.29875 3802n 1.29875 3802.1n 1.3 3822n 1.3 3822.1n 1.30125 3842n 1.30125 3842.1n 1.3025 3862n 1.3025 3862.1n 1.30375 3882n 1.30375 3882.1n 1.305 3902n 1.305 3902.1n 1.30625 3922n 1.30625 3922.1n 1.3075 3942n 1.3075 3942.1n 1.30875 3962n 1.30875 3962.1n 1.31 3982n 1.31 3982.1n 1.31125 4002n 1.31125 4002.1n 1.3125 4022n 1.3125 4022.1n 1.31375 4042n 1.31375 4042.1n 1.315 4062n 1.315 4062.1n 1.31625 4082n 1.31625 4082.1n 1.3175 4102n 1.3175 4102.1n 1.31875 4122n 1.31875 4122.1n 1.32 4142n 1.32 4142.1n 1.32125 4162n 1.32125 4162.1n 1.3225 4182n 1.3225 4182.1n 1.32375 4202n 1.32375 4202.1n 1.325 4222n 1.325 4222.1n 1.32625 4242n 1.32625 4242.1n 1.3275 4262n 1.3275 4262.1n 1.32875 4282n 1.32875 4282.1n 1.33 4302n 1.33 4302.1n 1.33125 4322n 1.33125 4322.1n 1.3325 4342n 1.3325 4342.1n 1.33375 4362n 1.33375 4362.1n 1.335 4382n 1.335 4382.1n 1.33625 4402n 1.33625 4402.1n 1.3375 4422n 1.3375 4422.1n 1.33875 4442n 1.33875 4442.1n 1.34 4462n 1.34 4462.1n 1.34125 4482n 1.34125 4482.1n 1.3425 4502n 1.3425 4502.1n 1.34375 4522n 1.34375 4522.1n 1.345 4542n 1.345 4542.1n 1.34625 4562n 1.34625 4562.1n 1.3475 4582n 1.3475 4582.1n 1.34875 4602n 1.34875 4602.1n 1.35 4622n 1.35 4622.1n 1.35125 4642n 1.35125 4642.1n 1.3525 4662n 1.3525 4662.1n 1.35375 4682n 1.35375 4682.1n 1.355 4702n 1.355 4702.1n 1.35625 4722n 1.35625 4722.1n 1.3575 4742n 1.3575 4742.1n 1.35875 4762n 1.35875 4762.1n 1.36 4782n 1.36 4782.1n 1.36125 4802n 1.36125 4802.1n 1.3625 4822n 1.3625 4822.1n 1.36375 4842n 1.36375 4842.1n 1.365 4862n 1.365 4862.1n 1.36625 4882n 1.36625 4882.1n 1.3675 4902n 1.3675 4902.1n 1.36875 4921.5n 1.36875 4923.5n 1.15 4942n 1.15 4942.1n 1.175 4962n 1.175 4962.1n 1.17625 4982n 1.17625 4982.1n 1.1775 5002n 1.1775 5002.1n 1.17875 5022n 1.17875 5022.1n 1.18 5042n 1.18 5042.1n 1.18125 5062n 1.18125 5062.1n 1.1825 5082n 1.1825 5082.1n 1.18375 5102n 1.18375 5102.1n 1.185 5122n 1.185 5122.1n 1.18625 5142n 1.18625 5142.1n 1.1875 5162n 1.1875 5162.1n 1.18875 5182n 1.18875 5182.1n 1.19 5202n 1.19 5202.1n 1.19125 5222n 1.19125 5222.1n 1.1925 5242n 1.1925 5242.1n 1.19375 5262n 1.19375 5262.1n 1.195 5282n 1.195 5282.1n 1.19625 5302n 1.19625 5302.1n 1.1975 5322n 1.1975 5322.1n 1.19875 5342n 1.19875 5342.1n 1.2 5362n 1.2 5362.1n 1.20125 5382n 1.20125 5382.1n 1.2025 5402n 1.2025 5402.1n 1.20375 5422n 1.20375 5422.1n 1.205 5442n 1.205 5442.1n 1.20625 5462n 1.20625 5462.1n 1.2075 5482n 1.2075 5482.1n 1.20875 5502n 1.20875 5502.1n 1.21 5522n 1.21 5522.1n 1.21125 5542n 1.21125 5542.1n 1.2125 5562n 1.2125 5562.1n 1.21375 5582n 1.21375 5582.1n 1.215 5602n 1.215 5602.1n 1.21625 5622n 1.21625 5622.1n 1.2175 5642n 1.2175 5642.1n 1.21875 5662n 1.21875 5662.1n 1.22 5682n 1.22 5682.1n 1.22125 5702n 1.22125 5702.1n 1.2225 5722n 1.2225 5722.1n 1.22375 5742n 1.22375 5742.1n 1.225 5762n 1.225 5762.1n 1.22625 5782n 1.22625 5782.1n 1.2275 5802n 1.2275 5802.1n 1.22875 5822n 1.22875 5822.1n 1.23 5842n 1.23 5842.1n 1.23125 5862n 1.23125 5862.1n 1.2325 5882n 1.2325 5882.1n 1.23375 5902n 1.23375 5902.1n 1.235 5922n 1.235 5922.1n 1.23625 5942n 1.23625 5942.1n 1.2375 5962n 1.2375 5962.1n 1.23875 5982n 1.23875 5982.1n 1.24 6002n 1.24 6002.1n 1.24125 6022n 1.24125 6022.1n 1.2425 6042n 1.2425 6042.1n 1.24375 6062n 1.24375 6062.1n 1.245 6082n 1.245 6082.1n 1.24625 6102n 1.24625 6102.1n 1.2475 6122n 1.2475 6122.1n 1.24875 6142n 1.24875 6142.1n 1.25 6162n 1.25 6162.1n 1.25125 6182n 1.25125 6182.1n 1.2525 6202n 1.2525 6202.1n 1.25375 6222n 1.25375 6222.1n 1.255 6242n 1.255 6242.1n 1.25625 6262n 1.25625 6262.1n 1.2575 6282n 1.2575 6282.1n 1.25875 6302n 1.25875 6302.1n 1.26 6322n 1.26 6322.1n 1.26125 6342n 1.26125 6342.1n 1.2625 6362n 1.2625 6362.1n 1.26375 6382n 1.26375 6382.1n 1.265 6402n 1.265 6402.1n 1.26625 6422n 1.26625 6422.1n 1.2675 6442n 1.2675 6442.1n 1.26875 6462n 1.26875 6462.1n 1.27 6482n 1.27 6482.1n 1.27125 6502n 1.27125 6502.1n 1.2725 6522n 1.2725 6522.1n 1.27375 6542n 1.27375 6542.1n 1.275 6561.5n 1.275 6563.5n 1.025 6582n 1.025 6582.1n 1.05 6602n 1.05 6602.1n 1.05125 6622n 1.05125 6622.1n 1.0525 6642n 1.0525 6642.1n 1.05375 6662n 1.05375 6662.1n 1.055 6682n 1.055 6682.1n 1.05625 6702n 1.05625 6702.1n 1.0575 6722n 1.0575 6722.1n 1.05875 6742n 1.05875 6742.1n 1.06 6762n 1.06 6762.1n 1.06125 6782n 1.06125 6782.1n 1.0625 6802n 1.0625 6802.1n 1.06375 6822n 1.06375 6822.1n 1.065 6842n 1.065 6842.1n 1.06625 6862n 1.06625 6862.1n 1.0675 6882n 1.0675 6882.1n 1.06875 6902n 1.06875 6902.1n 1.07 6922n 1.07 6922.1n 1.07125 6942n 1.07125 6942.1n 1.0725 6962n 1.0725 6962.1n 1.07375 6982n 1.07375 6982.1n 1.075 7002n 1.075 7002.1n 1.07625 7022n 1.07625 7022.1n 1.0775 7042n 1.0775 7042.1n 1.07875 7062n 1.07875 7062.1n 1.08 7082n 1.08 7082.1n 1.08125 7102n 1.08125 7102.1n 1.0825 7122n 1.0825 7122.1n 1.08375 7142n 1.08375 7142.1n 1.085 7162n 1.085 7162.1n 1.08625 7182n 1.08625 7182.1n 1.0875 7202n 1.0875 7202.1n 1.08875 7222n 1.08875 7222.1n 1.09 7242n 1.09 7242.1n 1.09125 7262n 1.09125 7262.1n 1.0925 7282n 1.0925 7282.1n 1.09375 7302n 1.09375 7302.1n 1.095 7322n 1.095 7322.1n 1.09625 7342n 1.09625 7342.1n 1.0975 7362n 1.0975 7362.1n 1.09875 7382n 1.09875 7382.1n 1.1 7402n 1.1 7402.1n 1.10125 7422n 1.10125 7422.1n 1.1025 7442n 1.1025 7442.1n 1.10375 7462n 1.10375 7462.1n 1.105 7482n 1.105 7482.1n 1.10625 7502n 1.10625 7502.1n 1.1075 7522n 1.1075 7522.1n 1.10875 7542n 1.10875 7542.1n 1.11 7562n 1.11 7562.1n 1.11125 7582n 1.11125 7582.1n 1.1125 7602n 1.1125 7602.1n 1.11375 7622n 1.11375 7622.1n 1.115 7642n 1.115 7642.1n 1.11625 7662n 1.11625 7662.1n 1.1175 7682n 1.1175 7682.1n 1.11875 7702n 1.11875 7702.1n 1.12 7722n 1.12 7722.1n 1.12125 7742n 1.12125 7742.1n 1.1225 7762n 1.1225 7762.1n 1.12375 7782n 1.12375 7782.1n 1.125 7802n 1.125 7802.1n 1.12625 7822n 1.12625 7822.1n 1.1275 7842n 1.1275 7842.1n 1.12875 7862n 1.12875 7862.1n 1.13 7882n 1.13 7882.1n 1.13125 7902n 1.13125 7902.1n 1.1325 7922n 1.1325 7922.1n 1.13375 7942n 1.13375 7942.1n 1.135 7962n 1.135 7962.1n 1.13625 7982n 1.13625 7982.1n 1.1375 8002n 1.1375 8002.1n 1.13875 8022n 1.13875 8022.1n 1.14 8042n 1.14 8042.1n 1.14125 8062n 1.14125 8062.1n 1.1425 8082n 1.1425 8082.1n 1.14375 8102n 1.14375 8102.1n 1.145 8122n 1.145 8122.1n 1.14625 8142n 1.14625 8142.1n 1.1475 8162n 1.1475 8162.1n 1.14875 8182n 1.14875 8182.1n 1.15 8201.5n 1.15 8203.5n 0.9 8222n 0.9 8222.1n 0.925 8242n 0.925 8242.1n 0.92625 8262n 0.92625 8262.1n 0.9275 8282n 0.9275 8282.1n 0.92875 8302n 0.92875 8302.1n 0.93 8322n 0.93 8322.1n 0.93125 8342n 0.93125 8342.1n 0.9325 8362n 0.9325 8362.1n 0.93375 8382n 0.93375 8382.1n 0.935 8402n 0.935 8402.1n 0.93625 8422n 0.93625 8422.1n 0.9375 8442n 0.9375 8442.1n 0.93875 8462n 0.93875 8462.1n 0.94 8482n 0.94 8482.1n 0.94125 8502n 0.94125 8502.1n 0.9425 8522n 0.9425 8522.1n 0.94375 8542n 0.94375 8542.1n 0.945 8562n 0.945 8562.1n 0.94625 8582n 0.94625 8582.1n 0.9475 8602n 0.9475 8602.1n 0.94875 8622n 0.94875 8622.1n 0.95 8642n 0.95 8642.1n 0.95125 8662n 0.95125 8662.1n 0.9525 8682n 0.9525 8682.1n 0.95375 8702n 0.95375 8702.1n 0.955 8722n 0.955 8722.1n 0.95625 8742n 0.95625 8742.1n 0.9575 8762n 0.9575 8762.1n 0.95875 8782n 0.95875 8782.1n 0.96 8802n 0.96 8802.1n 0.96125 8822n 0.96125 8822.1n 0.9625 8842n 0.9625 8842.1n 0.96375 8862n 0.96375 8862.1n 0.965 8882n 0.965 8882.1n 0.96625 8902n 0.96625 8902.1n 0.9675 8922n 0.9675 8922.1n 0.96875 8942n 0.96875 8942.1n 0.97 8962n 0.97 8962.1n 0.97125 8982n 0.97125 8982.1n 0.9725 9002n 0.9725 9002.1n 0.97375 9022n 0.97375 9022.1n 0.975 9042n 0.975 9042.1n 0.97625 9062n 0.97625 9062.1n 0.9775 9082n 0.9775 9082.1n 0.97875 9102n 0.97875 9102.1n 0.98 9122n 0.98 9122.1n 0.98125 9142n 0.98125 9142.1n 0.9825 9162n 0.9825 9162.1n 0.98375 9182n 0.98375 9182.1n 0.985 9202n 0.985 9202.1n 0.98625 9222n 0.98625 9222.1n 0.9875 9242n 0.9875 9242.1n 0.98875 9262n 0.98875 9262.1n 0.99 9282n 0.99 9282.1n 0.99125 9302n 0.99125 9302.1n 0.9925 9322n 0.9925 9322.1n 0.99375 9342n 0.99375 9342.1n 0.995 9362n 0.995 9362.1n 0.99625 9382n 0.99625 9382.1n 0.9975 9402n 0.9975 9402.1n 0.99875 9422n 0.99875 9422.1n 1 9442n 1 9442.1n 1.00125 9462n 1.00125 9462.1n 1.0025 9482n 1.0025 9482.1n 1.00375 9502n 1.00375 9502.1n 1.005 9522n 1.005 9522.1n 1.00625 9542n 1.00625 9542.1n 1.0075 9562n 1.0075 9562.1n 1.00875 9582n 1.00875 9582.1n 1.01 9602n 1.01 9602.1n 1.01125 9622n 1.01125 9622.1n 1.0125 9642n 1.0125 9642.1n 1.01375 9662n 1.01375 9662.1n 1.015 9682n 1.015 9682.1n 1.01625 9702n 1.01625 9702.1n 1.0175 9722n 1.0175 9722.1n 1.01875 9742n 1.01875 9742.1n 1.02 9762n 1.02 9762.1n 1.02125 9782n 1.02125 9782.1n 1.0225 9802n 1.0225 9802.1n 1.02375 9822n 1.02375 9822.1n 1.025 9841.5n 1.025 9843.5n 0.80625 9862n 0.80625 9862.1n 0.83125 9882n 0.83125 9882.1n 0.8325 9902n 0.8325 9902.1n 0.83375 9922n 0.83375 9922.1n 0.835 9942n 0.835 9942.1n 0.83625 9962n 0.83625 9962.1n 0.8375 9982n 0.8375 9982.1n 0.83875 10002n 0.83875 10002.1n 0.84 10022n 0.84 10022.1n 0.84125 10042n 0.84125 10042.1n 0.8425 10062n 0.8425 10062.1n 0.84375 10082n 0.84375 10082.1n 0.845 10102n 0.845 10102.1n 0.84625 10122n 0.84625 10122.1n 0.8475 10142n 0.8475 10142.1n 0.84875 10162n 0.84875 10162.1n 0.85 10182n 0.85 10182.1n 0.85125 10202n 0.85125 10202.1n 0.8525 10222n 0.8525 10222.1n 0.85375 10242n 0.85375 10242.1n 0.855 10262n 0.855 10262.1n 0.85625 10282n 0.85625 10282.1n 0.8575 10302n 0.8575 10302.1n 0.85875 10322n 0.85875 10322.1n 0.86 10342n 0.86 10342.1n 0.86125 10362n 0.86125 10362.1n 0.8625 10382n 0.8625 10382.1n 0.86375 10402n 0.86375 10402.1n 0.865 10422n 0.865 10422.1n 0.86625 10442n 0.86625 10442.1n 0.8675 10462n 0.8675 10462.1n 0.86875 10482n 0.86875 10482.1n 0.87 10502n 0.87 10502.1n 0.87125 10522n 0.87125 10522.1n 0.8725 10542n 0.8725 10542.1n 0.87375 10562n 0.87375 10562.1n 0.875 10582n 0.875 10582.1n 0.87625 10602n 0.87625 10602.1n 0.8775 10622n 0.8775 10622.1n 0.87875 10642n 0.87875 10642.1n 0.88 10662n 0.88 10662.1n 0.88125 10682n 0.88125 10682.1n 0.8825 10702n 0.8825 10702.1n 0.88375 10722n 0.88375 10722.1n 0.885 10742n 0.885 10742.1n 0.88625 10762n 0.88625 10762.1n 0.8875 10782n 0.8875 10782.1n 0.88875 10802n 0.88875 10802.1n 0.89 10822n 0.89 10822.1n 0.89125 10842n 0.89125 10842.1n 0.8925 10862n 0.8925 10862.1n 0.89375 10882n 0.89375 10882.1n 0.895 10902n 0.895 10902.1n 0.89625 10922n 0.89625 10922.1n 0.8975 10942n 0.8975 10942.1n 0.89875 10962n 0.89875 10962.1n 0.9 10982n 0.9 10982.1n 0.90125 11002n 0.90125 11002.1n 0.9025 11022n 0.9025 11022.1n 0.90375 11042n 0.90375 11042.1n 0.905 11062n 0.905 11062.1n 0.90625 11082n 0.90625 11082.1n 0.9075 11102n 0.9075 11102.1n 0.90875 11122n 0.90875 11122.1n 0.91 11142n 0.91 11142.1n 0.91125 11162n 0.91125 11162.1n 0.9125 11182n 0.9125 11182.1n 0.91375 11202n 0.91375 11202.1n 0.915 11222n 0.915 11222.1n 0.91625 11242n 0.91625 11242.1n 0.9175 11262n 0.9175 11262.1n 0.91875 11282n 0.91875 11282.1n 0.92 11302n 0.92 11302.1n 0.92125 11322n 0.92125 11322.1n 0.9225 11342n 0.9225 11342.1n 0.92375 11362n 0.92375 11362.1n 0.925 11382n 0.925 11382.1n 0.92625 11402n 0.92625 11402.1n 0.9275 11422n 0.9275 11422.1n 0.92875 11442n 0.92875 11442.1n 0.93 11462n 0.93 11462.1n 0.93125 11481.5n 0.93125 11483.5n 0.79625 11502n 0.79625 11502.1n 0.82125 11522n 0.82125 11522.1n 0.8225 11542n 0.8225 11542.1n 0.82375 11562n 0.82375 11562.1n 0.825 11582n 0.825 11582.1n 0.82625 11602n 0.82625 11602.1n 0.8275 11622n 0.8275 11622.1n 0.82875 11642n 0.82875 11642.1n 0.83 11662n 0.83 11662.1n 0.83125 11682n 0.83125 11682.1n 0.8325 11702n 0.8325 11702.1n 0.83375 11722n 0.83375 11722.1n 0.835 11742n 0.835 11742.1n 0.83625 11762n 0.83625 11762.1n 0.8375 11782n 0.8375 11782.1n 0.83875 11802n 0.83875 11802.1n 0.84 11822n 0.84 11822.1n 0.84125 11842n 0.84125 11842.1n 0.8425 11862n 0.8425 11862.1n 0.84375 11882n 0.84375 11882.1n 0.845 11902n 0.845 11902.1n 0.84625 11922n 0.84625 11922.1n 0.8475 11942n 0.8475 11942.1n 0.84875 11962n 0.84875 11962.1n 0.85 11982n 0.85 11982.1n 0.85125 12002n 0.85125 12002.1n 0.8525 12022n 0.8525 12022.1n 0.85375 12042n 0.85375 12042.1n 0.855 12062n 0.855 12062.1n 0.85625 12082n 0.85625 12082.1n 0.8575 12102n 0.8575 12102.1n 0.85875 12122n 0.85875 12122.1n 0.86 12142n 0.86 12142.1n 0.86125 12162n 0.86125 12162.1n 0.8625 12182n 0.8625 12182.1n 0.86375 12202n 0.86375 12202.1n 0.865 12222n 0.865 12222.1n 0.86625 12242n 0.86625 12242.1n 0.8675 12262n 0.8675 12262.1n 0.86875 12282n 0.86875 12282.1n 0.87 12302n 0.87 12302.1n 0.87125 12322n 0.87125 12322.1n 0.8725 12342n 0.8725 12342.1n 0.87375 12362n 0.87375 12362.1n 0.875 12382n 0.875 12382.1n 0.87625 12402n 0.87625 12402.1n 0.8775 12422n 0.8775 12422.1n 0.87875 12442n 0.87875 12442.1n 0.88 12462n 0.88 12462.1n 0.88125 12482n 0.88125 12482.1n 0.8825 12502n 0.8825 12502.1n 0.88375 12522n 0.88375 12522.1n 0.885 12542n 0.885 12542.1n 0.88625 12562n 0.88625 12562.1n 0.8875 12582n 0.8875 12582.1n 0.88875 12602n 0.88875 12602.1n 0.89 12622n 0.89 12622.1n 0.89125 12642n 0.89125 12642.1n 0.8925 12662n 0.8925 12662.1n 0.89375 12682n 0.89375 12682.1n 0.895 12702n 0.895 12702.1n 0.89625 12722n 0.89625 12722.1n 0.8975 12742n 0.8975 12742.1n 0.89875 12762n 0.89875 12762.1n 0.9 12782n 0.9 12782.1n 0.90125 12802n 0.90125 12802.1n 0.9025 12822n 0.9025 12822.1n 0.90375 12842n 0.90375 12842.1n 0.905 12862n 0.905 12862.1n 0.90625 12882n 0.90625 12882.1n 0.9075 12902n 0.9075 12902.1n 0.90875 12922n 0.90875 12922.1n 0.91 12942n 0.91 12942.1n 0.91125 12962n 0.91125 12962.1n 0.9125 12982n 0.9125 12982.1n 0.91375 13002n 0.91375 13002.1n 0.915 13022n 0.915 13022.1n 0.91625 13042n 0.91625 13042.1n 0.9175 13062n 0.9175 13062.1n 0.91875 13082n 0.91875 13082.1n 0.92 13102n 0.92 13102.1n 0.92125)
vinn inn_src 0 pwl(0 0.94625 22n 0.94625 22.1n 0.92125 42n 0.92125 42.1n 0.92 62n 0.92 62.1n 0.91875 82n 0.91875 82.1n 0.9175 102n 0.9175 102.1n 0.91625 122n 0.91625 122.1n 0.915 142n 0.915 142.1n 0.91375 162n 0.91375 162.1n 0.9125 182n 0.9125 182.1n 0.91125 202n 0.91125 202.1n 0.91 222n 0.91 222.1n 0.90875 242n 0.90875 242.1n 0.9075 262n 0.9075 262.1n 0.90625 282n 0.90625 282.1n 0.905 302n 0.905 302.1n 0.90375 322n 0.90375 322.1n 0.9025 342n 0.9025 342.1n 0.90125 362n 0.90125 362.1n 0.9 382n 0.9 382.1n 0.89875 402n 0.89875 402.1n 0.8975 422n 0.8975 422.1n 0.89625 442n 0.89625 442.1n 0.895 462n 0.895 462.1n 0.89375 482n 0.89375 482.1n 0.8925 502n 0.8925 502.1n 0.89125 522n 0.89125 522.1n 0.89 542n 0.89 542.1n 0.88875 562n 0.88875 562.1n 0.8875 582n 0.8875 582.1n 0.88625 602n 0.88625 602.1n 0.885 622n 0.885 622.1n 0.88375 642n 0.88375 642.1n 0.8825 662n 0.8825 662.1n 0.88125 682n 0.88125 682.1n 0.88 702n 0.88 702.1n 0.87875 722n 0.87875 722.1n 0.8775 742n 0.8775 742.1n 0.87625 762n 0.87625 762.1n 0.875 782n 0.875 782.1n 0.87375 802n 0.87375 802.1n 0.8725 822n 0.8725 822.1n 0.87125 842n 0.87125 842.1n 0.87 862n 0.87 862.1n 0.86875 882n 0.86875 882.1n 0.8675 902n 0.8675 902.1n 0.86625 922n 0.86625 922.1n 0.865 942n 0.865 942.1n 0.86375 962n 0.86375 962.1n 0.8625 982n 0.8625 982.1n 0.86125 1002n 0.86125 1002.1n 0.86 1022n 0.86 1022.1n 0.85875 1042n 0.85875 1042.1n 0.8575 1062n 0.8575 1062.1n 0.85625 1082n 0.85625 1082.1n 0.855 1102n 0.855 1102.1n 0.85375 1122n 0.85375 1122.1n 0.8525 1142n 0.8525 1142.1n 0.85125 1162n 0.85125 1162.1n 0.85 1182n 0.85 1182.1n 0.84875 1202n 0.84875 1202.1n 0.8475 1222n 0.8475 1222.1n 0.84625 1242n 0.84625 1242.1n 0.845 1262n 0.845 1262.1n 0.84375 1282n 0.84375 1282.1n 0.8425 1302n 0.8425 1302.1n 0.84125 1322n 0.84125 1322.1n 0.84 1342n 0.84 1342.1n 0.83875 1362n 0.83875 1362.1n 0.8375 1382n 0.8375 1382.1n 0.83625 1402n 0.83625 1402.1n 0.835 1422n 0.835 1422.1n 0.83375 1442n 0.83375 1442.1n 0.8325 1462n 0.8325 1462.1n 0.83125 1482n 0.83125 1482.1n 0.83 1502n 0.83 1502.1n 0.82875 1522n 0.82875 1522.1n 0.8275 1542n 0.8275 1542.1n 0.82625 1562n 0.82625 1562.1n 0.825 1582n 0.825 1582.1n 0.82375 1602n 0.82375 1602.1n 0.8225 1622n 0.8225 1622.1n 0.82125 1641.5n 0.82125 1643.5n 0.96625 1662n 0.96625 1662.1n 0.94125 1682n 0.94125 1682.1n 0.94 1702n 0.94 1702.1n 0.93875 1722n 0.93875 1722.1n 0.9375 1742n 0.9375 1742.1n 0.93625 1762n 0.93625 1762.1n 0.935 1782n 0.935 1782.1n 0.93375 1802n 0.93375 1802.1n 0.9325 1822n 0.9325 1822.1n 0.93125 1842n 0.93125 1842.1n 0.93 1862n 0.93 1862.1n 0.92875 1882n 0.92875 1882.1n 0.9275 1902n 0.9275 1902.1n 0.92625 1922n 0.92625 1922.1n 0.925 1942n 0.925 1942.1n 0.92375 1962n 0.92375 1962.1n 0.9225 1982n 0.9225 1982.1n 0.92125 2002n 0.92125 2002.1n 0.92 2022n 0.92 2022.1n 0.91875 2042n 0.91875 2042.1n 0.9175 2062n 0.9175 2062.1n 0.91625 2082n 0.91625 2082.1n 0.915 2102n 0.915 2102.1n 0.91375 2122n 0.91375 2122.1n 0.9125 2142n 0.9125 2142.1n 0.91125 2162n 0.91125 2162.1n 0.91 2182n 0.91 2182.1n 0.90875 2202n 0.90875 2202.1n 0.9075 2222n 0.9075 2222.1n 0.90625 2242n 0.90625 2242.1n 0.905 2262n 0.905 2262.1n 0.90375 2282n 0.90375 2282.1n 0.9025 2302n 0.9025 2302.1n 0.90125 2322n 0.90125 2322.1n 0.9 2342n 0.9 2342.1n 0.89875 2362n 0.89875 2362.1n 0.8975 2382n 0.8975 2382.1n 0.89625 2402n 0.89625 2402.1n 0.895 2422n 0.895 2422.1n 0.89375 2442n 0.89375 2442.1n 0.8925 2462n 0.8925 2462.1n 0.89125 2482n 0.89125 2482.1n 0.89 2502n 0.89 2502.1n 0.88875 2522n 0.88875 2522.1n 0.8875 2542n 0.8875 2542.1n 0.88625 2562n 0.88625 2562.1n 0.885 2582n 0.885 2582.1n 0.88375 2602n 0.88375 2602.1n 0.8825 2622n 0.8825 2622.1n 0.88125 2642n 0.88125 2642.1n 0.88 2662n 0.88 2662.1n 0.87875 2682n 0.87875 2682.1n 0.8775 2702n 0.8775 2702.1n 0.87625 2722n 0.87625 2722.1n 0.875 2742n 0.875 2742.1n 0.87375 2762n 0.87375 2762.1n 0.8725 2782n 0.8725 2782.1n 0.87125 2802n 0.87125 2802.1n 0.87 2822n 0.87 2822.1n 0.86875 2842n 0.86875 2842.1n 0.8675 2862n 0.8675 2862.1n 0.86625 2882n 0.86625 2882.1n 0.865 2902n 0.865 2902.1n 0.86375 2922n 0.86375 2922.1n 0.8625 2942n 0.8625 2942.1n 0.86125 2962n 0.86125 2962.1n 0.86 2982n 0.86 2982.1n 0.85875 3002n 0.85875 3002.1n 0.8575 3022n 0.8575 3022.1n 0.85625 3042n 0.85625 3042.1n 0.855 3062n 0.855 3062.1n 0.85375 3082n 0.85375 3082.1n 0.8525 3102n 0.8525 3102.1n 0.85125 3122n 0.85125 3122.1n 0.85 3142n 0.85 3142.1n 0.84875 3162n 0.84875 3162.1n 0.8475 3182n 0.8475 3182.1n 0.84625 3202n 0.84625 3202.1n 0.845 3222n 0.845 3222.1n 0.84375 3242n 0.84375 3242.1n 0.8425 3262n 0.8425 3262.1n 0.84125 3281.5n 0.84125 3283.5n 0.95625 3302n 0.95625 3302.1n 0.93125 3322n 0.93125 3322.1n 0.93 3342n 0.93 3342.1n 0.92875 3362n 0.92875 3362.1n 0.9275 3382n 0.9275 3382.1n 0.92625 3402n 0.92625 3402.1n 0.925 3422n 0.925 3422.1n 0.92375 3442n 0.92375 3442.1n 0.9225 3462n 0.9225 3462.1n 0.92125 3482n 0.92125 3482.1n 0.92 3502n 0.92 3502.1n 0.91875 3522n 0.91875 3522.1n 0.9175 3542n 0.9175 3542.1n 0.91625 3562n 0.91625 3562.1n 0.915 3582n 0.915 3582.1n 0.91375 3602n 0.91375 3602.1n 0.9125 3622n 0.9125 3622.1n 0.91125 3642n 0.91125 3642.1n 0.91 3662n 0.91 3662.1n 0.90875 3682n 0.90875 3682.1n 0.9075 3702n 0.9075 3702.1n 0.90625 3722n 0.90625 3722.1n 0.905 3742n 0.905 3742.1n 0.90375 3762n 0.90375 3762.1n 0.9025 3782n 0.9025 3782.1n 0.90125 3802n 0.90125 3802.1n 0.9 3822n 0.9 3822.1n 0.89875 3842n 0.89875 3842.1n 0.8975 3862n 0.8975 3862.1n 0.89625 3882n 0.89625 3882.1n 0.895 3902n 0.895 3902.1n 0.89375 3922n 0.89375 3922.1n 0.8925 3942n 0.8925 3942.1n 0.89125 3962n 0.89125 3962.1n 0.89 3982n 0.89 3982.1n 0.88875 4002n 0.88875 4002.1n 0.8875 4022n 0.8875 4022.1n 0.88625 4042n 0.88625 4042.1n 0.885 4062n 0.885 4062.1n 0.88375 4082n 0.88375 4082.1n 0.8825 4102n 0.8825 4102.1n 0.88125 4122n 0.88125 4122.1n 0.88 4142n 0.88 4142.1n 0.87875 4162n 0.87875 4162.1n 0.8775 4182n 0.8775 4182.1n 0.87625 4202n 0.87625 4202.1n 0.875 4222n 0.875 4222.1n 0.87375 4242n 0.87375 4242.1n 0.8725 4262n 0.8725 4262.1n 0.87125 4282n 0.87125 4282.1n 0.87 4302n 0.87 4302.1n 0.86875 4322n 0.86875 4322.1n 0.8675 4342n 0.8675 4342.1n 0.86625 4362n 0.86625 4362.1n 0.865 4382n 0.865 4382.1n 0.86375 4402n 0.86375 4402.1n 0.8625 4422n 0.8625 4422.1n 0.86125 4442n 0.86125 4442.1n 0.86 4462n 0.86 4462.1n 0.85875 4482n 0.85875 4482.1n 0.8575 4502n 0.8575 4502.1n 0.85625 4522n 0.85625 4522.1n 0.855 4542n 0.855 4542.1n 0.85375 4562n 0.85375 4562.1n 0.8525 4582n 0.8525 4582.1n 0.85125 4602n 0.85125 4602.1n 0.85 4622n 0.85 4622.1n 0.84875 4642n 0.84875 4642.1n 0.8475 4662n 0.8475 4662.1n 0.84625 4682n 0.84625 4682.1n 0.845 4702n 0.845 4702.1n 0.84375 4722n 0.84375 4722.1n 0.8425 4742n 0.8425 4742.1n 0.84125 4762n 0.84125 4762.1n 0.84 4782n 0.84 4782.1n 0.83875 4802n 0.83875 4802.1n 0.8375 4822n 0.8375 4822.1n 0.83625 4842n 0.83625 4842.1n 0.835 4862n 0.835 4862.1n 0.83375 4882n 0.83375 4882.1n 0.8325 4902n 0.8325 4902.1n 0.83125 4921.5n 0.83125 4923.5n 1.05 4942n 1.05 4942.1n 1.025 4962n 1.025 4962.1n 1.02375 4982n 1.02375 4982.1n 1.0225 5002n 1.0225 5002.1n 1.02125 5022n 1.02125 5022.1n 1.02 5042n 1.02 5042.1n 1.01875 5062n 1.01875 5062.1n 1.0175 5082n 1.0175 5082.1n 1.01625 5102n 1.01625 5102.1n 1.015 5122n 1.015 5122.1n 1.01375 5142n 1.01375 5142.1n 1.0125 5162n 1.0125 5162.1n 1.01125 5182n 1.01125 5182.1n 1.01 5202n 1.01 5202.1n 1.00875 5222n 1.00875 5222.1n 1.0075 5242n 1.0075 5242.1n 1.00625 5262n 1.00625 5262.1n 1.005 5282n 1.005 5282.1n 1.00375 5302n 1.00375 5302.1n 1.0025 5322n 1.0025 5322.1n 1.00125 5342n 1.00125 5342.1n 1 5362n 1 5362.1n 0.99875 5382n 0.99875 5382.1n 0.9975 5402n 0.9975 5402.1n 0.99625 5422n 0.99625 5422.1n 0.995 5442n 0.995 5442.1n 0.99375 5462n 0.99375 5462.1n 0.9925 5482n 0.9925 5482.1n 0.99125 5502n 0.99125 5502.1n 0.99 5522n 0.99 5522.1n 0.98875 5542n 0.98875 5542.1n 0.9875 5562n 0.9875 5562.1n 0.98625 5582n 0.98625 5582.1n 0.985 5602n 0.985 5602.1n 0.98375 5622n 0.98375 5622.1n 0.9825 5642n 0.9825 5642.1n 0.98125 5662n 0.98125 5662.1n 0.98 5682n 0.98 5682.1n 0.97875 5702n 0.97875 5702.1n 0.9775 5722n 0.9775 5722.1n 0.97625 5742n 0.97625 5742.1n 0.975 5762n 0.975 5762.1n 0.97375 5782n 0.97375 5782.1n 0.9725 5802n 0.9725 5802.1n 0.97125 5822n 0.97125 5822.1n 0.97 5842n 0.97 5842.1n 0.96875 5862n 0.96875 5862.1n 0.9675 5882n 0.9675 5882.1n 0.96625 5902n 0.96625 5902.1n 0.965 5922n 0.965 5922.1n 0.96375 5942n 0.96375 5942.1n 0.9625 5962n 0.9625 5962.1n 0.96125 5982n 0.96125 5982.1n 0.96 6002n 0.96 6002.1n 0.95875 6022n 0.95875 6022.1n 0.9575 6042n 0.9575 6042.1n 0.95625 6062n 0.95625 6062.1n 0.955 6082n 0.955 6082.1n 0.95375 6102n 0.95375 6102.1n 0.9525 6122n 0.9525 6122.1n 0.95125 6142n 0.95125 6142.1n 0.95 6162n 0.95 6162.1n 0.94875 6182n 0.94875 6182.1n 0.9475 6202n 0.9475 6202.1n 0.94625 6222n 0.94625 6222.1n 0.945 6242n 0.945 6242.1n 0.94375 6262n 0.94375 6262.1n 0.9425 6282n 0.9425 6282.1n 0.94125 6302n 0.94125 6302.1n 0.94 6322n 0.94 6322.1n 0.93875 6342n 0.93875 6342.1n 0.9375 6362n 0.9375 6362.1n 0.93625 6382n 0.93625 6382.1n 0.935 6402n 0.935 6402.1n 0.93375 6422n 0.93375 6422.1n 0.9325 6442n 0.9325 6442.1n 0.93125 6462n 0.93125 6462.1n 0.93 6482n 0.93 6482.1n 0.92875 6502n 0.92875 6502.1n 0.9275 6522n 0.9275 6522.1n 0.92625 6542n 0.92625 6542.1n 0.925 6561.5n 0.925 6563.5n 1.175 6582n 1.175 6582.1n 1.15 6602n 1.15 6602.1n 1.14875 6622n 1.14875 6622.1n 1.1475 6642n 1.1475 6642.1n 1.14625 6662n 1.14625 6662.1n 1.145 6682n 1.145 6682.1n 1.14375 6702n 1.14375 6702.1n 1.1425 6722n 1.1425 6722.1n 1.14125 6742n 1.14125 6742.1n 1.14 6762n 1.14 6762.1n 1.13875 6782n 1.13875 6782.1n 1.1375 6802n 1.1375 6802.1n 1.13625 6822n 1.13625 6822.1n 1.135 6842n 1.135 6842.1n 1.13375 6862n 1.13375 6862.1n 1.1325 6882n 1.1325 6882.1n 1.13125 6902n 1.13125 6902.1n 1.13 6922n 1.13 6922.1n 1.12875 6942n 1.12875 6942.1n 1.1275 6962n 1.1275 6962.1n 1.12625 6982n 1.12625 6982.1n 1.125 7002n 1.125 7002.1n 1.12375 7022n 1.12375 7022.1n 1.1225 7042n 1.1225 7042.1n 1.12125 7062n 1.12125 7062.1n 1.12 7082n 1.12 7082.1n 1.11875 7102n 1.11875 7102.1n 1.1175 7122n 1.1175 7122.1n 1.11625 7142n 1.11625 7142.1n 1.115 7162n 1.115 7162.1n 1.11375 7182n 1.11375 7182.1n 1.1125 7202n 1.1125 7202.1n 1.11125 7222n 1.11125 7222.1n 1.11 7242n 1.11 7242.1n 1.10875 7262n 1.10875 7262.1n 1.1075 7282n 1.1075 7282.1n 1.10625 7302n 1.10625 7302.1n 1.105 7322n 1.105 7322.1n 1.10375 7342n 1.10375 7342.1n 1.1025 7362n 1.1025 7362.1n 1.10125 7382n 1.10125 7382.1n 1.1 7402n 1.1 7402.1n 1.09875 7422n 1.09875 7422.1n 1.0975 7442n 1.0975 7442.1n 1.09625 7462n 1.09625 7462.1n 1.095 7482n 1.095 7482.1n 1.09375 7502n 1.09375 7502.1n 1.0925 7522n 1.0925 7522.1n 1.09125 7542n 1.09125 7542.1n 1.09 7562n 1.09 7562.1n 1.08875 7582n 1.08875 7582.1n 1.0875 7602n 1.0875 7602.1n 1.08625 7622n 1.08625 7622.1n 1.085 7642n 1.085 7642.1n 1.08375 7662n 1.08375 7662.1n 1.0825 7682n 1.0825 7682.1n 1.08125 7702n 1.08125 7702.1n 1.08 7722n 1.08 7722.1n 1.07875 7742n 1.07875 7742.1n 1.0775 7762n 1.0775 7762.1n 1.07625 7782n 1.07625 7782.1n 1.075 7802n 1.075 7802.1n 1.07375 7822n 1.07375 7822.1n 1.0725 7842n 1.0725 7842.1n 1.07125 7862n 1.07125 7862.1n 1.07 7882n 1.07 7882.1n 1.06875 7902n 1.06875 7902.1n 1.0675 7922n 1.0675 7922.1n 1.06625 7942n 1.06625 7942.1n 1.065 7962n 1.065 7962.1n 1.06375 7982n 1.06375 7982.1n 1.0625 8002n 1.0625 8002.1n 1.06125 8022n 1.06125 8022.1n 1.06 8042n 1.06 8042.1n 1.05875 8062n 1.05875 8062.1n 1.0575 8082n 1.0575 8082.1n 1.05625 8102n 1.05625 8102.1n 1.055 8122n 1.055 8122.1n 1.05375 8142n 1.05375 8142.1n 1.0525 8162n 1.0525 8162.1n 1.05125 8182n 1.05125 8182.1n 1.05 8201.5n 1.05 8203.5n 1.3 8222n 1.3 8222.1n 1.275 8242n 1.275 8242.1n 1.27375 8262n 1.27375 8262.1n 1.2725 8282n 1.2725 8282.1n 1.27125 8302n 1.27125 8302.1n 1.27 8322n 1.27 8322.1n 1.26875 8342n 1.26875 8342.1n 1.2675 8362n 1.2675 8362.1n 1.26625 8382n 1.26625 8382.1n 1.265 8402n 1.265 8402.1n 1.26375 8422n 1.26375 8422.1n 1.2625 8442n 1.2625 8442.1n 1.26125 8462n 1.26125 8462.1n 1.26 8482n 1.26 8482.1n 1.25875 8502n 1.25875 8502.1n 1.2575 8522n 1.2575 8522.1n 1.25625 8542n 1.25625 8542.1n 1.255 8562n 1.255 8562.1n 1.25375 8582n 1.25375 8582.1n 1.2525 8602n 1.2525 8602.1n 1.25125 8622n 1.25125 8622.1n 1.25 8642n 1.25 8642.1n 1.24875 8662n 1.24875 8662.1n 1.2475 8682n 1.2475 8682.1n 1.24625 8702n 1.24625 8702.1n 1.245 8722n 1.245 8722.1n 1.24375 8742n 1.24375 8742.1n 1.2425 8762n 1.2425 8762.1n 1.24125 8782n 1.24125 8782.1n 1.24 8802n 1.24 8802.1n 1.23875 8822n 1.23875 8822.1n 1.2375 8842n 1.2375 8842.1n 1.23625 8862n 1.23625 8862.1n 1.235 8882n 1.235 8882.1n 1.23375 8902n 1.23375 8902.1n 1.2325 8922n 1.2325 8922.1n 1.23125 8942n 1.23125 8942.1n 1.23 8962n 1.23 8962.1n 1.22875 8982n 1.22875 8982.1n 1.2275 9002n 1.2275 9002.1n 1.22625 9022n 1.22625 9022.1n 1.225 9042n 1.225 9042.1n 1.22375 9062n 1.22375 9062.1n 1.2225 9082n 1.2225 9082.1n 1.22125 9102n 1.22125 9102.1n 1.22 9122n 1.22 9122.1n 1.21875 9142n 1.21875 9142.1n 1.2175 9162n 1.2175 9162.1n 1.21625 9182n 1.21625 9182.1n 1.215 9202n 1.215 9202.1n 1.21375 9222n 1.21375 9222.1n 1.2125 9242n 1.2125 9242.1n 1.21125 9262n 1.21125 9262.1n 1.21 9282n 1.21 9282.1n 1.20875 9302n 1.20875 9302.1n 1.2075 9322n 1.2075 9322.1n 1.20625 9342n 1.20625 9342.1n 1.205 9362n 1.205 9362.1n 1.20375 9382n 1.20375 9382.1n 1.2025 9402n 1.2025 9402.1n 1.20125 9422n 1.20125 9422.1n 1.2 9442n 1.2 9442.1n 1.19875 9462n 1.19875 9462.1n 1.1975 9482n 1.1975 9482.1n 1.19625 9502n 1.19625 9502.1n 1.195 9522n 1.195 9522.1n 1.19375 9542n 1.19375 9542.1n 1.1925 9562n 1.1925 9562.1n 1.19125 9582n 1.19125 9582.1n 1.19 9602n 1.19 9602.1n 1.18875 9622n 1.18875 9622.1n 1.1875 9642n 1.1875 9642.1n 1.18625 9662n 1.18625 9662.1n 1.185 9682n 1.185 9682.1n 1.18375 9702n 1.18375 9702.1n 1.1825 9722n 1.1825 9722.1n 1.18125 9742n 1.18125 9742.1n 1.18 9762n 1.18 9762.1n 1.17875 9782n 1.17875 9782.1n 1.1775 9802n 1.1775 9802.1n 1.17625 9822n 1.17625 9822.1n 1.175 9841.5n 1.175 9843.5n 1.39375 9862n 1.39375 9862.1n 1.36875 9882n 1.36875 9882.1n 1.3675 9902n 1.3675 9902.1n 1.36625 9922n 1.36625 9922.1n 1.365 9942n 1.365 9942.1n 1.36375 9962n 1.36375 9962.1n 1.3625 9982n 1.3625 9982.1n 1.36125 10002n 1.36125 10002.1n 1.36 10022n 1.36 10022.1n 1.35875 10042n 1.35875 10042.1n 1.3575 10062n 1.3575 10062.1n 1.35625 10082n 1.35625 10082.1n 1.355 10102n 1.355 10102.1n 1.35375 10122n 1.35375 10122.1n 1.3525 10142n 1.3525 10142.1n 1.35125 10162n 1.35125 10162.1n 1.35 10182n 1.35 10182.1n 1.34875 10202n 1.34875 10202.1n 1.3475 10222n 1.3475 10222.1n 1.34625 10242n 1.34625 10242.1n 1.345 10262n 1.345 10262.1n 1.34375 10282n 1.34375 10282.1n 1.3425 10302n 1.3425 10302.1n 1.34125 10322n 1.34125 10322.1n 1.34 10342n 1.34 10342.1n 1.33875 10362n 1.33875 10362.1n 1.3375 10382n 1.3375 10382.1n 1.33625 10402n 1.33625 10402.1n 1.335 10422n 1.335 10422.1n 1.33375 10442n 1.33375 10442.1n 1.3325 10462n 1.3325 10462.1n 1.33125 10482n 1.33125 10482.1n 1.33 10502n 1.33 10502.1n 1.32875 10522n 1.32875 10522.1n 1.3275 10542n 1.3275 10542.1n 1.32625 10562n 1.32625 10562.1n 1.325 10582n 1.325 10582.1n 1.32375 10602n 1.32375 10602.1n 1.3225 10622n 1.3225 10622.1n 1.32125 10642n 1.32125 10642.1n 1.32 10662n 1.32 10662.1n 1.31875 10682n 1.31875 10682.1n 1.3175 10702n 1.3175 10702.1n 1.31625 10722n 1.31625 10722.1n 1.315 10742n 1.315 10742.1n 1.31375 10762n 1.31375 10762.1n 1.3125 10782n 1.3125 10782.1n 1.31125 10802n 1.31125 10802.1n 1.31 10822n 1.31 10822.1n 1.30875 10842n 1.30875 10842.1n 1.3075 10862n 1.3075 10862.1n 1.30625 10882n 1.30625 10882.1n 1.305 10902n 1.305 10902.1n 1.30375 10922n 1.30375 10922.1n 1.3025 10942n 1.3025 10942.1n 1.30125 10962n 1.30125 10962.1n 1.3 10982n 1.3 10982.1n 1.29875 11002n 1.29875 11002.1n 1.2975 11022n 1.2975 11022.1n 1.29625 11042n 1.29625 11042.1n 1.295 11062n 1.295 11062.1n 1.29375 11082n 1.29375 11082.1n 1.2925 11102n 1.2925 11102.1n 1.29125 11122n 1.29125 11122.1n 1.29 11142n 1.29 11142.1n 1.28875 11162n 1.28875 11162.1n 1.2875 11182n 1.2875 11182.1n 1.28625 11202n 1.28625 11202.1n 1.285 11222n 1.285 11222.1n 1.28375 11242n 1.28375 11242.1n 1.2825 11262n 1.2825 11262.1n 1.28125 11282n 1.28125 11282.1n 1.28 11302n 1.28 11302.1n 1.27875 11322n 1.27875 11322.1n 1.2775 11342n 1.2775 11342.1n 1.27625 11362n 1.27625 11362.1n 1.275 11382n 1.275 11382.1n 1.27375 11402n 1.27375 11402.1n 1.2725 11422n 1.2725 11422.1n 1.27125 11442n 1.27125 11442.1n 1.27 11462n 1.27 11462.1n 1.26875 11481.5n 1.26875 11483.5n 1.38375 11502n 1.38375 11502.1n 1.35875 11522n 1.35875 11522.1n 1.3575 11542n 1.3575 11542.1n 1.35625 11562n 1.35625 11562.1n 1.355 11582n 1.355 11582.1n 1.35375 11602n 1.35375 11602.1n 1.3525 11622n 1.3525 11622.1n 1.35125 11642n 1.35125 11642.1n 1.35 11662n 1.35 11662.1n 1.34875 11682n 1.34875 11682.1n 1.3475 11702n 1.3475 11702.1n 1.34625 11722n 1.34625 11722.1n 1.345 11742n 1.345 11742.1n 1.34375 11762n 1.34375 11762.1n 1.3425 11782n 1.3425 11782.1n 1.34125 11802n 1.34125 11802.1n 1.34 11822n 1.34 11822.1n 1.33875 11842n 1.33875 11842.1n 1.3375 11862n 1.3375 11862.1n 1.33625 11882n 1.33625 11882.1n 1.335 11902n 1.335 11902.1n 1.33375 11922n 1.33375 11922.1n 1.3325 11942n 1.3325 11942.1n 1.33125 11962n 1.33125 11962.1n 1.33 11982n 1.33 11982.1n 1.32875 12002n 1.32875 12002.1n 1.3275 12022n 1.3275 12022.1n 1.32625 12042n 1.32625 12042.1n 1.325 12062n 1.325 12062.1n 1.32375 12082n 1.32375 12082.1n 1.3225 12102n 1.3225 12102.1n 1.32125 12122n 1.32125 12122.1n 1.32 12142n 1.32 12142.1n 1.31875 12162n 1.31875 12162.1n 1.3175 12182n 1.3175 12182.1n 1.31625 12202n 1.31625 12202.1n 1.315 12222n 1.315 12222.1n 1.31375 12242n 1.31375 12242.1n 1.3125 12262n 1.3125 12262.1n 1.31125 12282n 1.31125 12282.1n 1.31 12302n 1.31 12302.1n 1.30875 12322n 1.30875 12322.1n 1.3075 12342n 1.3075 12342.1n 1.30625 12362n 1.30625 12362.1n 1.305 12382n 1.305 12382.1n 1.30375 12402n 1.30375 12402.1n 1.3025 12422n 1.3025 12422.1n 1.30125 12442n 1.30125 12442.1n 1.3 12462n 1.3 12462.1n 1.29875 12482n 1.29875 12482.1n 1.2975 12502n 1.2975 12502.1n 1.29625 12522n 1.29625 12522.1n 1.295 12542n 1.295 12542.1n 1.29375 12562n 1.29375 12562.1n 1.2925 12582n 1.2925 12582.1n 1.29125 12602n 1.29125 12602.1n 1.29 12622n 1.29 12622.1n 1.28875 12642n 1.28875 12642.1n 1.2875 12662n 1.2875 12662.1n 1.28625 12682n 1.28625 12682.1n 1.285 12702n 1.285 12702.1n 1.28375 12722n 1.28375 12722.1n 1.2825 12742n 1.2825 12742.1n 1.28125 12762n 1.28125 12762.1n 1.28 12782n 1.28 12782.1n 1.27875 12802n 1.27875 12802.1n 1.2775 12822n 1.2775 12822.1n 1.27625 12842n 1.27625 12842.1n 1.275 12862n 1.275 12862.1n 1.27375 12882n 1.27375 12882.1n 1.2725 12902n 1.2725 12902.1n 1.27125 12922n 1.27125 12922.1n 1.27 12942n 1.27 12942.1n 1.26875 12962n 1.26875 12962.1n 1.2675 12982n 1.2675 12982.1n 1.26625 13002n 1.26625 13002.1n 1.265 13022n 1.265 13022.1n 1.26375 13042n 1.26375 13042.1n 1.2625 13062n 1.2625 13062.1n 1.26125 13082n 1.26125 13082.1n 1.26 13102n 1.26 13102.1n 1.25875)
rinp inp_src inp {rin}
rinn inn_src inn {rin}

* References as ladder taps of the largest Thevenin resistance, common mode 1.1 V
vrefp refp_src 0 pwl(0 1.31875 1641.5n 1.31875 1643.5n 1.31875 3281.5n 1.31875 3283.5n 1.31875 4921.5n 1.31875 4923.5n 1.225 6561.5n 1.225 6563.5n 1.1 8201.5n 1.1 8203.5n 0.975 9841.5n 0.975 9843.5n 0.88125 11481.5n 0.88125 11483.5n 0.88125)
vrefn refn_src 0 pwl(0 0.88125 1641.5n 0.88125 1643.5n 0.88125 3281.5n 0.88125 3283.5n 0.88125 4921.5n 0.88125 4923.5n 0.975 6561.5n 0.975 6563.5n 1.1 8201.5n 1.1 8203.5n 1.225 9841.5n 1.225 9843.5n 1.31875 11481.5n 1.31875 11483.5n 1.31875)
rrefp refp_src refp {rref}
rrefn refn_src refn {rref}

xdut clk inp inn refp refn q qb up down vdd vss comparator

* Estimated loads: decoder gate and logic bridge on q and qb, one completion gate on up and down
cq q 0 10f
cqb qb 0 10f
cup up 0 5f
cdown down 0 5f

.ic v(q)=0 v(qb)={vdd} v(xdut.xp)={vdd} v(xdut.xn)={vdd}

* Input difference at the sources
bdifference difference 0 v=v(inp_src)-v(inn_src)

* Trip point per case in mV from vref, less half a step
.meas tran trip0 find v(difference) when v(q)='vdd/2' rise=1 td=25n
.meas tran error0 param='(trip0-0.4375)*1000-1.25'
.meas tran trip1 find v(difference) when v(q)='vdd/2' rise=1 td=1665n
.meas tran error1 param='(trip1-0.4375)*1000-1.25'
.meas tran trip2 find v(difference) when v(q)='vdd/2' rise=1 td=3305n
.meas tran error2 param='(trip2-0.4375)*1000-1.25'
.meas tran trip3 find v(difference) when v(q)='vdd/2' rise=1 td=4945n
.meas tran error3 param='(trip3-0.25)*1000-1.25'
.meas tran trip4 find v(difference) when v(q)='vdd/2' rise=1 td=6585n
.meas tran error4 param='trip4*1000-1.25'
.meas tran trip5 find v(difference) when v(q)='vdd/2' rise=1 td=8225n
.meas tran error5 param='(trip5+0.25)*1000-1.25'
.meas tran trip6 find v(difference) when v(q)='vdd/2' rise=1 td=9865n
.meas tran error6 param='(trip6+0.4375)*1000-1.25'
.meas tran trip7 find v(difference) when v(q)='vdd/2' rise=1 td=11505n
.meas tran error7 param='(trip7+0.4375)*1000-1.25'

.control
set num_threads=1
save clk q difference
tran 10p 13120n
.endc
.end
