************************************************************************
*
* Copyright 2026 ignis-carry contributors
*
* Licensed under the Apache License, Version 2.0 (the "License");
* you may not use this file except in compliance with the License.
* You may obtain a copy of the License at
*
*    https://www.apache.org/licenses/LICENSE-2.0
*
* Unless required by applicable law or agreed to in writing, software
* distributed under the License is distributed on an "AS IS" BASIS,
* WITHOUT WARRANTIES OR CONDITIONS OF ANY KIND, either express or implied.
* See the License for the specific language governing permissions and
* limitations under the License.
*
************************************************************************

*.BIPOLAR
*.RESI = 2000 
*.RESVAL
*.CAPVAL
*.DIOPERI
*.DIOAREA
*.EQUATION
*.SCALE METER
*.MEGA
.PARAM

************************************************************************
* Library Name: ignis_carry
* Cell Name: ig_fa_1
* View Name: schematic
************************************************************************

.SUBCKT ig_fa_1 S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN2 cob CI net1 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN3 net2 A VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN4 cob B net2 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP0 net3 A VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP1 net3 B VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP2 cob CI net3 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP3 net4 A VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP4 cob B net4 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN5 net5 A VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN6 net5 B VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN7 net5 CI VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN8 sb cob net5 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN9 net6 A VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN10 net7 B net6 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN11 sb CI net7 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP5 net8 A VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP6 net8 B VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP7 net8 CI VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP8 sb cob net8 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP9 net9 A VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP10 net10 B net9 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP11 sb CI net10 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN12 S sb VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP12 S sb VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN13 CO cob VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP13 CO cob VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
.ENDS
