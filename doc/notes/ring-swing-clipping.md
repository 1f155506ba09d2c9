# Ring swing clipped by the input pair

The first replica held the low level of a fully switched half stage at VDD - 0.52 V. The ring never reached that level, because the on device of the pair, with its gate near VDD and its drain 0.5 V lower, went into triode and the low output sat on the tail node instead. The swing was then set by the pair's threshold and its body effect, so it grew with the supply, and pushing at 20 uA was -0.75 %/% at typ and -2.4 %/% at fast. The replica now sets the drop of one load carrying half the stage current (the balance point of the ring) to 0.17 V, which keeps the full swing below the pair's threshold and makes the load's conductance, and so the frequency, track the tail current. The amplifier inputs sit 0.17 V below VDD, so two source followers shift them into the range of the NMOS pair.
