* halfstep: dual-edge 1/1.5 divider cell
* Junction areas and perimeters are those of the drawn cell, as Magic extracts them.
.subckt halfstep vdd vss ckp ckn modin half rst out

* local clocks, each tap sees one two-finger inverter
* cp and cn carry about 21 fF of wire each in the drawn cell. With one finger they switched
* 144 to 164 ps after the taps at ss, and a state latch was still open when the output switch
* turned to it, so the swallow could run through to the output.
XMP41A cp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.94 as=0.33 pd=4.94 ps=0.33 $ source shared
XMP41B cp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.94 as=0.33 pd=4.94 ps=0.33
XMN41A cp ckn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.47 as=0.17 pd=2.94 ps=0.33 $ source shared
XMN41B cp ckn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.47 as=0.17 pd=2.94 ps=0.33
XMP42A cn ckp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.94 as=0.33 pd=4.94 ps=0.33 $ source shared
XMP42B cn ckp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.94 as=0.33 pd=4.94 ps=0.33
XMN42A cn ckp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.47 as=0.17 pd=2.94 ps=0.33 $ source shared
XMN42B cn ckp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.47 as=0.17 pd=2.94 ps=0.33

* cross pair between the local clocks
* cp follows ckn's falling edge and cn ckp's falling edge, which the phase buffers place 30 to
* 60 ps after the other tap's rising edge at ss, with a spread of their own. The weak inverters
* from each local clock onto the other pull each edge toward the other tap's, so the cell's two
* paths see the mean of a tap pair's offsets.
XMP43 cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2 ps=2
XMN43 cp cn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.2 as=0.2 pd=1.5 ps=1.5
XMP44 cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2 ps=2
XMN44 cn cp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.2 as=0.2 pd=1.5 ps=1.5

* reset complement
* While rst both state outputs are held high, so out rests low and the first clock edge after
* release cannot race the 2/3 cells' own release. Latch b copies, so bn rests low, and the old
* sample oc reads low through the release, so at half-step codes latch a copies once more and
* the first output edge comes half a period later, as after every later swallow.
XMPRB rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.395 as=0.395 pd=2.62 ps=2.62
XMNRB rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.197 as=0.197 pd=1.78 ps=1.78

* modin samples, one latch on each edge
* modin is only sampled here. The swallow decision below uses latched values alone, so a
* late modin moves the swallow by half a period instead of splitting it between latches.
XMN1 mc cn modin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.197 pd=1.07 ps=1.78
XMP1 mc cp modin vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.188 as=0.301 pd=1.29 ps=2.22
XMP2 mcb mc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.395 as=0.273 pd=2.62 ps=1.49
XMN2 mcb mc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.197 as=0.137 pd=1.78 ps=1.07
XMP3 mcf mcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.235 as=0.273 pd=1.49 ps=1.49
XMN3 mcf mcb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07
XMN4 mc cp mcf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07
XMP4 mc cn mcf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.188 as=0.235 pd=1.29 ps=1.49

XMN5 md cp modin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.197 pd=1.07 ps=1.78
XMP5 md cn modin vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.188 as=0.301 pd=1.29 ps=2.22
XMP6 mdb md vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.395 as=0.273 pd=2.62 ps=1.49
XMN6 mdb md vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.197 as=0.137 pd=1.78 ps=1.07
XMP7 mdf mdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.235 as=0.273 pd=1.49 ps=1.49
XMN7 mdf mdb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07
XMN8 md cn mdf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07
XMP8 md cp mdf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.188 as=0.235 pd=1.29 ps=1.49

* previous samples, half a period older; oc reads low while rst
XMN9 oc cp mcb vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.209 as=0.3 pd=1.07 ps=1.78
XMP9 oc cn mcb vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.209 as=0.3 pd=1.07 ps=1.78
XMP10 ocb oc ocu vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.791 as=0.547 pd=2.62 ps=1.49 $ two in series
XMP10R ocu rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.547 as=0.469 pd=1.49 ps=1.49 $ shared diffusion
XMN10 ocb oc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.274 as=0.394 pd=1.07 ps=1.78
XMN10R ocb rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07
XMP11 ocf ocb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.235 pd=1.07 ps=1.49
XMN11 ocf ocb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07
XMN12 oc cn ocf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07
XMP12 oc cp ocf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07

XMN13 od cn mdb vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.209 as=0.3 pd=1.07 ps=1.78
XMP13 od cp mdb vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.209 as=0.3 pd=1.07 ps=1.78
XMP14 odb od odu vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.791 as=0.547 pd=2.62 ps=1.49 $ matches ocb
XMP14R odu vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.547 as=0.469 pd=1.49 ps=1.49 $ always on
XMN14 odb od vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.274 as=0.394 pd=1.07 ps=1.78
XMN14R odb vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07 $ always off
XMP15 odf odb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.235 pd=1.07 ps=1.49
XMN15 odf odb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07
XMN16 od cp odf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07
XMP16 od cn odf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07

* older samples, held through the next half period
* oe holds od while cp is low and pe holds oc while cp is high, so each select reads two samples
* that were both taken at least half a period before its latch opens.
XMN45 oe cp odf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.197 pd=1.07 ps=1.78
XMP45 oe cn odf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.197 pd=1.07 ps=1.78
XMP46 oeb oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.395 as=0.273 pd=2.62 ps=1.49
XMN46 oeb oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.197 as=0.137 pd=1.78 ps=1.07
XMP47 oef oeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.274 as=0.47 pd=1.07 ps=1.49
XMN47 oef oeb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.209 as=0.209 pd=1.07 ps=1.07
XMN48 oe cn oef vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07
XMP48 oe cp oef vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07

XMN49 pe cn ocf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.197 pd=1.07 ps=1.78
XMP49 pe cp ocf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.197 pd=1.07 ps=1.78
XMP50 peb pe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.395 as=0.273 pd=2.62 ps=1.49
XMN50 peb pe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.197 as=0.137 pd=1.78 ps=1.07
XMP51 pef peb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.274 as=0.47 pd=1.07 ps=1.49
XMN51 pef peb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.209 as=0.209 pd=1.07 ps=1.07
XMN52 pe cp pef vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07
XMP52 pe cn pef vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.137 as=0.137 pd=1.07 ps=1.07

* swallow selects, set when the older of the two held samples is low and the newer high
* Latch a swallows on mc's sample and latch b on md's, half a period after the sample closes, so
* the decision has a whole period and a modin edge at a sampling edge cannot split it. sb is held
* while rst.
XMP17 sab half sau vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.394 as=0.274 pd=1.78 ps=1.07
XMP18 sab ocb sau vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.274 as=0.274 pd=1.07 ps=1.07
XMP19 sab oef sau vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.274 as=0.47 pd=1.07 ps=1.49
XMP19R sau vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.47 as=0.79 pd=1.49 ps=2.62 $ always on, matches sbb
XMN19R sab vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.188 as=0.137 pd=1.29 ps=1.07 $ always off
XMN17 sab half sa1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.441 as=0.488 pd=1.29 ps=1.29 $ three in series
XMN18 sa1 ocb sa2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.488 as=0.488 pd=1.29 ps=1.29 $ shared diffusion
XMN19 sa2 oef vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.488 as=0.705 pd=1.29 ps=2.22 $ shared diffusion
XMP20 sa sab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.791 as=0.791 pd=2.62 ps=2.62
XMN20 sa sab vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.394 as=0.274 pd=1.78 ps=1.07

XMP21 sbb half sbu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.394 as=0.274 pd=1.78 ps=1.07
XMP22 sbb odb sbu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.274 as=0.274 pd=1.07 ps=1.07
XMP23 sbb pef sbu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.274 as=0.47 pd=1.07 ps=1.49
XMP23R sbu rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.47 as=0.79 pd=1.49 ps=2.62 $ in series with the three
XMN23R sbb rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.188 as=0.137 pd=1.29 ps=1.07
XMN21 sbb half sb1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.441 as=0.488 pd=1.29 ps=1.29 $ three in series
XMN22 sb1 odb sb2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.488 as=0.488 pd=1.29 ps=1.29 $ shared diffusion
XMN23 sb2 pef vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.488 as=0.705 pd=1.29 ps=2.22 $ shared diffusion
XMP24 sb sbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.791 as=0.791 pd=2.62 ps=2.62
XMN24 sb sbb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.394 as=0.274 pd=1.78 ps=1.07

* state latch a, open while ckp is low, copies b on a swallow and inverts it otherwise
XMN25 da sa bf vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.274 as=0.394 pd=1.07 ps=1.78
XMP25 da sab bf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.376 as=0.394 pd=1.29 ps=1.78
XMN26 da sab by vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.274 as=0.394 pd=1.07 ps=1.78
XMP26 da sa by vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.394 as=0.394 pd=1.78 ps=1.78
XMN27 an cn da vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.209 as=0.3 pd=1.07 ps=1.78
XMP27 an cp da vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.247 as=0.247 pd=1.29 ps=1.29
XMP28 ay rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.433 as=0.197 pd=2.33 ps=1.78 $ holds ay high while rst
XMP29 ay an vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.433 as=0.47 pd=2.33 ps=2.33 $ drives the output switch
XMN28 ay an ay1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.79 as=0.546 pd=4.3 ps=2.33 $ two in series
XMN29 ay1 rstb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.546 as=0.79 pd=2.33 ps=4.3 $ shared diffusion
XMP30 af ay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.395 as=0.47 pd=2.62 ps=2.33
XMN30 af ay vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.197 as=0.197 pd=1.78 ps=1.78
XMN31 an cp af vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.197 pd=1.07 ps=1.78
XMP31 an cn af vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.188 as=0.197 pd=1.29 ps=1.78

* state latch b, open while ckp is high, copies a on a swallow and inverts it otherwise
XMN32 db sb af vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.274 as=0.394 pd=1.07 ps=1.78
XMP32 db sbb af vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.376 as=0.394 pd=1.29 ps=1.78
XMN33 db sbb ay vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.274 as=0.394 pd=1.07 ps=1.78
XMP33 db sb ay vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.394 as=0.394 pd=1.78 ps=1.78
XMN34 bn cp db vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.209 as=0.3 pd=1.07 ps=1.78
XMP34 bn cn db vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.247 as=0.247 pd=1.29 ps=1.29
XMP35 by bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.433 as=0.47 pd=2.33 ps=2.33 $ same gate as latch a's
XMP35R by rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.433 as=0.197 pd=2.33 ps=1.78
XMN35 by bn by1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.79 as=0.546 pd=4.3 ps=2.33 $ two in series
XMN35R by1 rstb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.546 as=0.79 pd=2.33 ps=4.3 $ shared diffusion
XMP36 bf by vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.395 as=0.47 pd=2.62 ps=2.33
XMN36 bf by vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.197 as=0.197 pd=1.78 ps=1.78
XMN37 bn cn bf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.137 as=0.197 pd=1.07 ps=1.78
XMP37 bn cp bf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.188 as=0.197 pd=1.29 ps=1.78

* output switch, a while cp is high and b while it is low
* Clocked from the same local clocks as the state latches, so it turns to a latch only as that
* latch closes. Clocked from the taps it led cp and cn by up to 160 ps at ss, turned to a latch
* that was still open, and let a swallow decided on that edge run through to the output.
XMN38 x cp ay vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.395 as=0.395 pd=2.62 ps=2.62
XMP38 x cn ay vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.592 as=0.592 pd=3.46 ps=3.46
XMN39 x cn by vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.395 as=0.395 pd=2.62 ps=2.62
XMP39 x cp by vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.592 as=0.592 pd=3.46 ps=3.46
XMP40 out x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.975 as=1.41 pd=4.3 ps=7.88 $ clocks the first 2/3 cell
XMN40 out x vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.487 as=0.705 pd=2.8 ps=4.88
.ends halfstep
