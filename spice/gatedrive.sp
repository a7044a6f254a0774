* Bootstrapped gate driver
.subckt gatedrive in gate clk clk_b boost vdd vss
xtrack in gate bot vss sg13_lv_nmos w=0.4u l=0.13u $ lifts the bottom plate to the fixed level
xcharge vdd boost top vss sg13_lv_nmos w=0.3u l=0.13u $ recharges the capacitor to vdd early in the off phase, minimum length leaks least
xreset bot clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ returns the bottom plate to vss in the off phase
xpass top pg gate top sg13_lv_pmos w=0.6u l=0.13u $ connects the lifted plate to the gate line in a few ns
xhold top gate pg top sg13_lv_pmos w=0.15u l=1u $ keeps the pass device off, long for low leakage
xstart pg clk bot vss sg13_lv_nmos w=0.3u l=0.13u $ starts the pass device by pulling its gate to the bottom plate as clk rises
xfollow pg gate bot vss sg13_lv_nmos w=0.3u l=0.13u $ holds the pass device's gate on the bottom plate over the whole input range once the gate is lifted. Without it that gate floats on a few fF for inputs above vdd - Vt
xlift pg clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ lifts the pass device's gate to vdd as clk falls, so the capacitor is not drained through it. Well on vdd, which also cleared a transient stall seen at a clock edge
xguard gate vdd mid vss sg13_lv_nmos w=0.6u l=0.13u $ cascode that holds the pull-down's drain under vdd
xoff mid clk_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum length leaks least in this kit, 0.26 nA at ff and 70 C where L = 1u leaked 3 nA
xcap top bot cap_cmim w=18.5u l=18.5u $ 510 fF, about ten times a shared line of 300 um and its gates
xbotpar bot vss cparasitic c=20f $ bottom-plate parasitic and wiring, scaled from the drawn bootswitch
xbotcap bot vss cap_cmim w=13u l=13u $ 250 fF, five times the line, holds the bottom plate within 0.1 V of vss while the line takes its charge
xtoppar top vss cparasitic c=7f $ wiring of the drawn bootswitch core, from its extraction
xpgpar pg vss cparasitic c=10f $ same, pg runs past the plate and the supply
xmidpar mid vss cparasitic c=1.5f $ same
.ends gatedrive
