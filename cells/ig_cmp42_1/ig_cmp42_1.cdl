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
* Cell Name: ig_cmp42_1
* View Name: schematic
************************************************************************

.SUBCKT ig_cmp42_1 SUM CARRY COUT X1 X2 X3 X4 CIN VDD VSS
*.PININFO X1:I X2:I X3:I X4:I CIN:I SUM:O CARRY:O COUT:O VDD:B VSS:B
MN0 net1 X1 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN1 net1 X2 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN2 coutb X3 net1 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN3 net2 X1 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN4 coutb X2 net2 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP0 net3 X1 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP1 net3 X2 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP2 coutb X3 net3 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP3 net4 X1 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP4 coutb X2 net4 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN5 net5 X1 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN6 net5 X2 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN7 net5 X3 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN8 sb1 coutb net5 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN9 net6 X1 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN10 net7 X2 net6 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN11 sb1 X3 net7 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP5 net8 X1 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP6 net8 X2 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP7 net8 X3 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP8 sb1 coutb net8 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP9 net9 X1 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP10 net10 X2 net9 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP11 sb1 X3 net10 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN12 s1 sb1 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP12 s1 sb1 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN13 COUT coutb VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP13 COUT coutb VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN14 net11 X4 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN15 net11 CIN VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN16 carryb s1 net11 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN17 net12 X4 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN18 carryb CIN net12 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP14 net13 X4 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP15 net13 CIN VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP16 carryb s1 net13 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP17 net14 X4 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP18 carryb CIN net14 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN19 net15 X4 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN20 net15 CIN VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN21 net15 s1 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN22 sumb carryb net15 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN23 net16 X4 VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN24 net17 CIN net16 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MN25 sumb s1 net17 VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP19 net18 X4 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP20 net18 CIN VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP21 net18 s1 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP22 sumb carryb net18 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP23 net19 X4 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP24 net20 CIN net19 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MP25 sumb s1 net20 VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN26 SUM sumb VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP26 SUM sumb VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN27 CARRY carryb VSS VSS sg13_lv_nmos m=1 w=1.12u l=130.00n ng=2
MP27 CARRY carryb VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
.ENDS
