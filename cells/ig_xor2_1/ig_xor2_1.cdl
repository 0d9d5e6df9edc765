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
* Cell Name: ig_xor2_1
* View Name: schematic
************************************************************************

.SUBCKT ig_xor2_1 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP0A net6a A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1A net1 B net6a VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0B net6b A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1B net1 B net6b VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 X net1 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MN4A net3a A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3A X B net3a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3B X B net3b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4B net3b A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 net5 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP4 net5 B VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP3 X net1 net5 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
