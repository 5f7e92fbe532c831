* cap_bank: 6-bit differential MIM bank with series 5 V switches. The array
* is drawn; its driver is still a schematic. Decks include this file beside
* the two leaf cells.

.subckt cap_bank LA LB VRECT VDD VSS C0 C1 C2 C3 C4 C5 PUMP EN
xarray LA LB TAP D0 D1 D2 D3 D4 D5 VSS cap_array
xdriver VRECT VDD VSS C0 C1 C2 C3 C4 C5 PUMP EN D0 D1 D2 D3 D4 D5 TAP bank_driver
.ends cap_bank
