* neuron_corners.spice -- written by make models; do not edit
.lib tt
.model neuron_card neuron c_int=6.118e-13 v_trip=0.7537 t_reset=7.567e-08
.endl
.lib ss_cold
.model neuron_card neuron c_int=6.937e-13 v_trip=0.7299 t_reset=8.14e-08
.endl
.lib ff_hot
.model neuron_card neuron c_int=5.369e-13 v_trip=0.7811 t_reset=6.844e-08
.endl
