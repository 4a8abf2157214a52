* The cells of bench calcode
* lna_core, extracted by Magic
* coil
