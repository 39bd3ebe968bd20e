.ports a b en:in vss
* Top-plate switch
Mn a en b vss nmos w=3u l=0.13u ng=1 ; minimum length for the least channel charge, 0.86 kOhm worst at 0.3 V
