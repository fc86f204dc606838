.subckt trim_dac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdd vss

* own flat bias
* the dac's gates sit on pflat, not on pbf: the split node moves at every comparator edge, and its
* charge through the large split gates would otherwise kick the reference loop (a limit cycle near a trip).
* the copy is a quarter unit with a unit's gate area, so pbf carries the same load as before; the
* comparator's ptat copy has the same geometry, so its width error cancels in the trim step
xcopy cascode pbf vdd vdd sg13_lv_pmos w=2u l=32u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; quarter flat unit, the only gate the dac puts on pbf
xflatn pcopy pcopy vss vss sg13_lv_nmos w=2u l=32u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; long nmos diode, strong inversion for matching
xflatm1 mirror pcopy flatm vss sg13_lv_nmos w=2u l=32u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two in series return half the copy
xflatm2 flatm pcopy vss vss sg13_lv_nmos w=2u l=32u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatm1
* stacked cascode like the comparator's, so the mirror's drain sits at pcopy. Two in series carry
* half the current at the diode's density
xcascoden cascode cascode pcopy vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as the comparator's
xcascodem1 pflat cascode cascodem vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xcascoden
xcascodem2 cascodem cascode mirror vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xcascoden

* pflat diode, eight small units in series at an eighth of a flat unit, so pflat sits where a unit diode would
xflatp1 diode1 pflat vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; small unit, w/l of a flat unit
xflatp2 diode2 pflat diode1 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1
xflatp3 diode3 pflat diode2 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1
xflatp4 diode4 pflat diode3 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1
xflatp5 diode5 pflat diode4 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1
xflatp6 diode6 pflat diode5 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1
xflatp7 diode7 pflat diode6 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1
xflatp8 pflat pflat diode7 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1

* flat current, a pflat copy stacked six high
* six units in series against the diode's eight give 8/6 of its current, about 60 nA at tt
xstack1 stack1 pflat vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1
xstack2 stack2 pflat stack1 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1
xstack3 stack3 pflat stack2 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1
xstack4 stack4 pflat stack3 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1
xstack5 stack5 pflat stack4 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1
xstack6 split pflat stack5 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xflatp1

* binary split
* every finger shares source, gate and well, so the current divides by finger count whatever the corner.
* the gate sits on pflat, which holds the split node 0.8 V to 0.9 V, above the first-stage outputs near the trip.
* 8 um2 fingers give about 2% current sigma, which keeps the 31 to 32 step within half a step
xsplit0 branch0 pflat split split sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one unit
xsplit1 branch1 pflat split split sg13_lv_pmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; 2 unit fingers
xsplit2 branch2 pflat split split sg13_lv_pmos w=8u l=4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 4 unit fingers
xsplit3 branch3 pflat split split sg13_lv_pmos w=16u l=4u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; 8 unit fingers
xsplit4 branch4 pflat split split sg13_lv_pmos w=32u l=4u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u ; 16 unit fingers
xsplit5 branch5 pflat split split sg13_lv_pmos w=64u l=4u ng=32 ad=12.16p as=12.76p pd=76.16u ps=80.76u ; 32 unit fingers
* one spare unit to ground takes 1/65 of the stack. With both bias mirrors cascoded the step sat
* 0.4% under its limit at fast; the spare leaves it 1.5% above what the range needs at tt and 1.9%
* under the limit at fast
xspare vss pflat split split sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one unit
* xcentre feeds about one unit into o1p at all codes, which sets the step near 63/64 of what the
* stack alone would give, moves every trip down by half a step and so centres the range on the
* comparator's own offset (trips 0.1 mV to 0.2 mV high without it)
xcentre o1p pflat split split sg13_lv_pmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; about one unit; small, because its drain loads o1p and slows the decision

* steering switches
* a set bit sends its branch into o1p and pushes comp high
xhigh0 branch0 trim0 o1p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; nA currents, small to limit charge injection
xlow0 branch0 trimb0 o1m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matches xhigh0
xhigh1 branch1 trim1 o1p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; nA currents, small to limit charge injection
xlow1 branch1 trimb1 o1m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matches xhigh1
xhigh2 branch2 trim2 o1p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; nA currents, small to limit charge injection
xlow2 branch2 trimb2 o1m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matches xhigh2
xhigh3 branch3 trim3 o1p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; nA currents, small to limit charge injection
xlow3 branch3 trimb3 o1m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matches xhigh3
xhigh4 branch4 trim4 o1p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; nA currents, small to limit charge injection
xlow4 branch4 trimb4 o1m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matches xhigh4
xhigh5 branch5 trim5 o1p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; nA currents, small to limit charge injection
xlow5 branch5 trimb5 o1m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matches xhigh5

* local inverters
xinvp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level
xinvn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; logic level
xinvp1 trimb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level
xinvn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; logic level
xinvp2 trimb2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level
xinvn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; logic level
xinvp3 trimb3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level
xinvn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; logic level
xinvp4 trimb4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level
xinvn4 trimb4 trim4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; logic level
xinvp5 trimb5 trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level
xinvn5 trimb5 trim5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; logic level

.ends
