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
* Cell Name: ig_maj3_1
* View Name: schematic
************************************************************************

.SUBCKT ig_maj3_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MN0A net1a A VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN1A yb B net1a VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN0B net1b A VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN1B yb B net1b VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN2 yb C net2 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN3 net2 A VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN4 net2 B VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP0A net3a A VDD VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MP1A yb B net3a VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MP0B net3b A VDD VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MP1B yb B net3b VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MP2 yb C net4 VDD sg13_lv_pmos m=1 w=1.70u l=130.00n ng=2
MP3 net4 A VDD VDD sg13_lv_pmos m=1 w=1.70u l=130.00n ng=2
MP4 net4 B VDD VDD sg13_lv_pmos m=1 w=1.70u l=130.00n ng=2
MN5 X yb VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP5 X yb VDD VDD sg13_lv_pmos m=1 w=1.70u l=130.00n ng=2
.ENDS
