* StrongARM comparator

.subckt comparator inp inn clk outp outn vdd vss

* tail switch
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ short L for a fast start at 0.9 V, ss

* input pair
xinp dp inp tail vss sg13_lv_nmos w=8u l=0.5u ng=4 $ 4 um2 a side keeps the threshold mismatch near 2 mV sigma
xinn dn inn tail vss sg13_lv_nmos w=8u l=0.5u ng=4 $ matched to xinp

* cross-coupled latch
xlnp ln lp dp vss sg13_lv_nmos w=1u l=2u $ long latch: its threshold mismatch adds little, and regeneration takes a few ns, so no time step jumps a whole decision
xlnn lp ln dn vss sg13_lv_nmos w=1u l=2u $ matched to xlnp
xlpp ln lp vdd vdd sg13_lv_pmos w=1u l=2u $ same area as the NMOS latch
xlpn lp ln vdd vdd sg13_lv_pmos w=1.01u l=2u $ 1 % wider than xlpp, so an exactly balanced start resolves in a few ns (under 0.1 mV of offset)

* reset while clk is low
xrop lp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharges 3 fF within a few ns
xron ln clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ matched to xrop
xrdp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ clears the memory of the last decision on dp
xrdn dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ matched to xrdp

* wire loads
xwlp lp vss cparasitic c=2f $ short local node
xwln ln vss cparasitic c=2f $ short local node
xwop outp vss cparasitic c=2f $ short local node
xwon outn vss cparasitic c=2f $ short local node
xwdp dp vss cparasitic c=1f $ drain junction wire
xwdn dn vss cparasitic c=1f $ drain junction wire

* output buffers
* Buffer both latch nodes because a load that follows the last decision (the SR latch's gates)
* gives a hysteresis of several mV.
xbpn1 bp lp vss vss sg13_lv_nmos w=0.3u l=0.5u $ small gate load on the latch node
xbpp1 bp lp vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ small gate load on the latch node
xbpn2 outp bp vss vss sg13_lv_nmos w=0.3u l=1u $ drives the SR latch at L = 1 um, edges of about 1 ns
xbpp2 outp bp vdd vdd sg13_lv_pmos w=0.6u l=1u $ drives the SR latch at L = 1 um, edges of about 1 ns
xbnn1 bn ln vss vss sg13_lv_nmos w=0.3u l=0.5u $ matched to xbpn1
xbnp1 bn ln vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ matched to xbpp1
xbnn2 outn bn vss vss sg13_lv_nmos w=0.3u l=1u $ matched to xbpn2
xbnp2 outn bn vdd vdd sg13_lv_pmos w=0.6u l=1u $ matched to xbpp2

.ends comparator
