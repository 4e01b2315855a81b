* 50-ohm source with its DC block, and the mixer model on rfout

* source resistor kept noiseless so that NF refers to a 290 K source at every corner
rsource emf source 50 noisy=0
cblock source rfin 20p

cmixer rfout 0 120f
cmixer_block rfout mixer 5p
rmixer mixer 0 1k
