* hbt_core, extracted by Magic
.subckt hbt_core col base vee sub
.ends hbt_core
