* run at ss, 3 V, 125 C
