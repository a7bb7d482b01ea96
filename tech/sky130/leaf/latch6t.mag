magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 834 828 1292
<< ndiff >>
rect 135 264 188 348
rect 248 264 307 348
rect 337 264 399 348
rect 429 264 488 348
rect 548 264 601 348
<< nmos >>
rect 188 264 248 348
rect 307 264 337 348
rect 399 264 429 348
rect 488 264 548 348
<< ndiffc >>
rect 143 289 177 323
rect 259 289 293 323
rect 351 289 385 323
rect 443 289 477 323
rect 559 289 593 323
<< pdiff >>
rect 247 876 307 960
rect 337 876 399 960
rect 429 876 489 960
<< pmos >>
rect 307 876 337 960
rect 399 876 429 960
<< pdiffc >>
rect 259 901 293 935
rect 351 901 385 935
rect 443 901 477 935
<< psubdiff >>
rect 351 40 385 150
<< psubdiffcont >>
rect 351 64 385 126
<< nsubdiff >>
rect 351 1142 385 1252
<< nsubdiffcont >>
rect 351 1166 385 1228
<< poly >>
rect 157 171 248 237
rect 188 237 248 264
rect 188 348 248 374
rect 488 171 579 237
rect 488 237 548 264
rect 488 348 548 374
rect 307 238 337 264
rect 307 348 337 537
rect 307 537 395 603
rect 269 573 307 603
rect 269 603 299 753
rect 269 753 337 783
rect 307 783 337 876
rect 307 960 337 986
rect 399 238 429 264
rect 399 348 429 458
rect 399 458 467 488
rect 437 488 467 645
rect 341 645 467 675
rect 341 675 429 711
rect 399 711 429 876
rect 399 960 429 986
<< polycont >>
rect 167 187 201 221
rect 535 187 569 221
rect 351 553 385 587
rect 351 661 385 695
<< locali >>
rect 167 171 201 237
rect 535 171 569 237
rect 143 273 177 493
rect 177 459 201 493
rect 559 273 593 493
rect 535 459 559 493
rect 259 119 293 951
rect 259 661 401 695
rect 443 273 477 1173
rect 335 553 477 587
rect 351 -17 385 339
rect 351 885 385 1309
<< labels >>
rlabel locali 184 204 184 204 0 WWL
rlabel locali 552 204 552 204 0 WWL
rlabel locali 184 476 184 476 0 WBL
rlabel locali 552 408 552 408 0 WBLB
rlabel locali 276 748 276 748 0 W
rlabel locali 460 544 460 544 0 WB
rlabel locali 368 0 368 0 0 VSS
rlabel locali 368 1292 368 1292 0 VDD
<< properties >>
string FIXED_BBOX 0 0 828 1292
<< end >>
