* bench feeds: supply, reference and logic pins through their source impedances

.subckt supply_feed source pin
rseries source mid 1
lseries mid pin 1n
.ends

* a bandgap-like output stage: 10 kOhm and its pin capacitance
.subckt reference_feed source pin
rseries source pin 10k
cpin pin 0 0.2p
.ends

.subckt logic_feed source pin
rseries source pin 1k
.ends
