# Counter master keeper too strong

In the first counter run the code loaded correctly but never counted. The master node of each bit stopped at about 0.5 V while MODIFY was high. The master is written through the toggle select and the master pass gate in series, so a rising write is three PMOS devices in series (driver, two pass gates), and the first keeper (0.15u wide, 0.5u long) was nearly as strong. The master keeper is now 2u long and the slave keeper 1u long, and the master node reaches the rail within the first few hundred picoseconds of the MODIFY pulse.
