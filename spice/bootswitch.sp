* Bootstrapped NMOS switch
.subckt bootswitch in out clk clk_b boost vdd vss
xmain in gate out vss sg13_lv_nmos w=0.8u l=0.13u $ W/L 6.2 for Ron under 5 kOhm at 0.8 V, slow and cold
xtrack in gate bot vss sg13_lv_nmos w=0.4u l=0.13u $ lifts the bottom plate to the input, charges only the plate parasitics
xcharge vdd boost top vss sg13_lv_nmos w=0.3u l=0.13u $ recharges the capacitor to vdd early in the off phase, minimum length leaks least
xreset bot clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ returns the bottom plate to vss in the off phase
xpass top pg gate top sg13_lv_pmos w=0.6u l=0.13u $ connects the lifted plate to the gate in a few ns
xhold top gate pg top sg13_lv_pmos w=0.15u l=1u $ keeps the pass device off, long for low leakage
xstart pg clk bot vss sg13_lv_nmos w=0.6u l=0.13u $ starts the pass device; at 0.3 um it lost to xhold at slow_cold and the switch stayed off
xfollow pg gate bot vss sg13_lv_nmos w=0.3u l=0.13u $ holds the pass device's gate on the bottom plate over the whole input range once the gate is lifted. Without it that gate floats on a few fF for inputs above vdd - Vt
xlift pg clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ lifts the pass device's gate to vdd as clk falls, so the capacitor is not drained through it. Well on vdd, which also cleared a transient stall seen at a clock edge
xguard gate vdd mid vss sg13_lv_nmos w=0.6u l=0.13u $ cascode that holds the pull-down's drain under vdd
xoff mid clk_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum length leaks least in this kit, 0.26 nA at ff and 70 C where L = 1u leaked 3 nA
xcap top bot cap_cmim w=10u l=10u $ 150 fF, ten times the gate-side load, droop well under 0.1 V
.ends bootswitch
