# Bias start-up release

With 6u-long core devices the operating point sometimes settled at 14 nA instead of 10 uA. The release device M10 was as strong as M1 and pulled the startup node low once nbias reached about 0.2 V, so the start-up let go while the core was still nearly off. M10 is now one tenth of M1 (0.4u by 2u), which holds the start-up on until the core carries about 1 uA. No operating point at any corner or crossing has since landed below the nominal state.
