magic
# Typed out by layout/t8_cell.tcl: edit the script, not this file.
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -722 1613 2242 1645
rect -1133 1612 2369 1613
rect -1148 1609 2482 1612
rect -1200 1533 2482 1609
rect -1277 1527 2482 1533
rect -1293 1503 2482 1527
rect -1300 -1143 2490 1503
rect -1226 -1195 2483 -1143
rect -1200 -1207 2483 -1195
rect -1200 -1289 2476 -1207
rect -1142 -1292 2476 -1289
rect -1133 -1293 2369 -1292
rect -722 -1325 2242 -1293
<< nwell >>
rect 538 -65 982 385
<< nmos >>
rect 60 225 228 255
rect 386 225 470 255
rect 1050 225 1134 255
rect 60 65 228 95
rect 386 65 470 95
rect 1050 65 1134 95
<< pmos >>
rect 862 205 946 275
rect 574 45 658 115
<< ndiff >>
rect 60 337 228 349
rect 60 303 127 337
rect 161 303 228 337
rect 60 255 228 303
rect 386 337 470 349
rect 386 303 411 337
rect 445 303 470 337
rect 60 95 228 225
rect 386 255 470 303
rect 1050 337 1134 349
rect 1050 303 1075 337
rect 1109 303 1134 337
rect 386 177 470 225
rect 1050 255 1134 303
rect 386 143 411 177
rect 445 143 470 177
rect 386 95 470 143
rect 1050 177 1134 225
rect 1050 143 1075 177
rect 1109 143 1134 177
rect 60 17 228 65
rect 60 -17 127 17
rect 161 -17 228 17
rect 60 -29 228 -17
rect 386 17 470 65
rect 1050 95 1134 143
rect 386 -17 411 17
rect 445 -17 470 17
rect 386 -29 470 -17
rect 1050 17 1134 65
rect 1050 -17 1075 17
rect 1109 -17 1134 17
rect 1050 -29 1134 -17
<< pdiff >>
rect 862 337 946 349
rect 862 303 887 337
rect 921 303 946 337
rect 862 275 946 303
rect 574 177 658 189
rect 574 143 599 177
rect 633 143 658 177
rect 574 115 658 143
rect 862 177 946 205
rect 862 143 887 177
rect 921 143 946 177
rect 862 131 946 143
rect 574 17 658 45
rect 574 -17 599 17
rect 633 -17 658 17
rect 574 -29 658 -17
<< ndiffc >>
rect 127 303 161 337
rect 411 303 445 337
rect 1075 303 1109 337
rect 411 143 445 177
rect 1075 143 1109 177
rect 127 -17 161 17
rect 411 -17 445 17
rect 1075 -17 1109 17
<< pdiffc >>
rect 887 303 921 337
rect 599 143 633 177
rect 887 143 921 177
rect 599 -17 633 17
<< poly >>
rect -33 257 33 267
rect -33 223 -17 257
rect 17 255 33 257
rect 297 257 363 267
rect 17 225 60 255
rect 228 225 254 255
rect 17 223 33 225
rect -33 213 33 223
rect 297 223 313 257
rect 347 255 363 257
rect 687 257 862 275
rect 347 225 386 255
rect 470 225 496 255
rect 347 223 363 225
rect 297 213 363 223
rect 687 223 703 257
rect 737 223 862 257
rect 687 205 862 223
rect 946 255 972 275
rect 946 225 1050 255
rect 1134 225 1160 255
rect 946 205 972 225
rect 548 95 574 115
rect 34 65 60 95
rect 228 65 386 95
rect 470 65 574 95
rect 548 45 574 65
rect 658 97 833 115
rect 658 63 783 97
rect 817 63 833 97
rect 1157 97 1223 107
rect 1157 95 1173 97
rect 1024 65 1050 95
rect 1134 65 1173 95
rect 658 45 833 63
rect 1157 63 1173 65
rect 1207 63 1223 97
rect 1157 53 1223 63
<< polycont >>
rect -17 223 17 257
rect 313 223 347 257
rect 703 223 737 257
rect 783 63 817 97
rect 1173 63 1207 97
<< locali >>
rect 127 337 161 353
rect 127 287 161 303
rect 411 337 445 353
rect 411 287 445 303
rect 887 337 921 353
rect 1075 337 1109 353
rect 1059 303 1075 337
rect 1109 303 1173 337
rect 887 287 921 303
rect 1075 287 1109 303
rect -17 257 17 273
rect 313 257 347 273
rect 313 157 347 223
rect 703 257 737 273
rect 411 177 445 193
rect 599 177 633 193
rect 703 177 737 223
rect 887 177 921 193
rect 1075 177 1109 193
rect 395 143 411 177
rect 445 143 599 177
rect 633 143 737 177
rect 783 143 887 177
rect 921 143 1075 177
rect 1109 143 1125 177
rect 411 127 445 143
rect 599 127 633 143
rect 783 97 817 143
rect 887 127 921 143
rect 1075 127 1109 143
rect 783 47 817 63
rect 1173 97 1207 123
rect 1173 47 1207 63
rect 127 17 161 33
rect 411 17 445 33
rect 599 17 633 33
rect 111 -17 127 17
rect 161 -17 269 17
rect 303 -17 411 17
rect 445 -17 461 17
rect 127 -33 161 -17
rect 411 -33 445 -17
rect 599 -33 633 -17
rect 1075 17 1109 33
rect 1075 -33 1109 -17
<< viali >>
rect 127 303 161 337
rect 411 303 445 337
rect 887 303 921 337
rect 1173 303 1207 337
rect -17 223 17 237
rect -17 203 17 223
rect 313 123 347 157
rect 1173 123 1207 157
rect 269 -17 303 17
rect 599 -17 633 17
rect 1075 -17 1109 17
<< metal1 >>
rect 112 346 176 352
rect 112 294 118 346
rect 170 294 176 346
rect 112 288 176 294
rect 396 346 460 352
rect 396 294 402 346
rect 454 294 460 346
rect 396 288 460 294
rect 872 346 936 352
rect 872 294 878 346
rect 930 294 936 346
rect 872 288 936 294
rect 1158 346 1222 352
rect 1158 294 1164 346
rect 1216 294 1222 346
rect 1158 288 1222 294
rect -40 237 1230 243
rect -40 203 -17 237
rect 17 203 1230 237
rect -40 197 1230 203
rect -40 157 1230 163
rect -40 123 313 157
rect 347 123 1173 157
rect 1207 123 1230 157
rect -40 117 1230 123
rect 254 26 318 32
rect 254 -26 260 26
rect 312 -26 318 26
rect 254 -32 318 -26
rect 584 26 648 32
rect 584 -26 590 26
rect 642 -26 648 26
rect 584 -32 648 -26
rect 1060 26 1124 32
rect 1060 -26 1066 26
rect 1118 -26 1124 26
rect 1060 -32 1124 -26
<< via1 >>
rect 118 337 170 346
rect 118 303 127 337
rect 127 303 161 337
rect 161 303 170 337
rect 118 294 170 303
rect 402 337 454 346
rect 402 303 411 337
rect 411 303 445 337
rect 445 303 454 337
rect 402 294 454 303
rect 878 337 930 346
rect 878 303 887 337
rect 887 303 921 337
rect 921 303 930 337
rect 878 294 930 303
rect 1164 337 1216 346
rect 1164 303 1173 337
rect 1173 303 1207 337
rect 1207 303 1216 337
rect 1164 294 1216 303
rect 260 17 312 26
rect 260 -17 269 17
rect 269 -17 303 17
rect 303 -17 312 17
rect 260 -26 312 -17
rect 590 17 642 26
rect 590 -17 599 17
rect 599 -17 633 17
rect 633 -17 642 17
rect 590 -26 642 -17
rect 1066 17 1118 26
rect 1066 -17 1075 17
rect 1075 -17 1109 17
rect 1109 -17 1118 17
rect 1066 -26 1118 -17
<< metal2 >>
rect 118 346 170 352
rect 118 -32 170 294
rect 260 26 312 352
rect 260 -32 312 -26
rect 402 346 454 352
rect 402 -32 454 294
rect 590 26 642 352
rect 590 -32 642 -26
rect 878 346 930 352
rect 878 -32 930 294
rect 1066 26 1118 352
rect 1066 -32 1118 -26
rect 1164 346 1216 352
rect 1164 -32 1216 294
<< properties >>
string MASKHINTS_NSDM 0 -60 538 380 982 -60 1190 380
string MASKHINTS_PSDM 538 -60 982 380
<< end >>
