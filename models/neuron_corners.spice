* neuron_corners.spice -- written by make models; do not edit
.lib tt
.model neuron_card neuron c_int=6.034e-13 v_trip=0.754 t_reset=7.605e-08
.endl
.lib ss_cold
.model neuron_card neuron c_int=6.937e-13 v_trip=0.7303 t_reset=8.145e-08
.endl
.lib ff_hot
.model neuron_card neuron c_int=5.377e-13 v_trip=0.7815 t_reset=6.83e-08
.endl
