frontend dVBE, mean of the two swap states
