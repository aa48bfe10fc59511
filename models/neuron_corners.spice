* neuron_corners.spice -- written by make models; do not edit
.lib tt
.model neuron_card neuron c_int=6.118e-13 v_trip=0.7537 t_reset=7.592e-08
.endl
.lib ss_cold
.model neuron_card neuron c_int=6.937e-13 v_trip=0.7299 t_reset=8.159e-08
.endl
.lib ff_hot
.model neuron_card neuron c_int=5.369e-13 v_trip=0.7814 t_reset=6.833e-08
.endl
