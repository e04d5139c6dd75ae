# pd drives one PMOS gate

The start-up has to be active with pd low and off in standby, and its pull-up must not draw current in standby. That needs the complement of pd, and an NMOS-only inverter either draws static current in standby or has no defined high level. The cell therefore contains a CMOS inverter on its vdig pin (xmi1p and xmi1n), so pd drives the gate of one PMOS whose source is vdig, against the plan's rule that pd drives NMOS gates only. The PMOS is off as long as the pd high level is within a threshold of vdig. If pd comes from a different 1.2 V domain, that must be checked. Since the standby rework the pd pin reaches the bias cell through standby_hold, which drives its pd input with pd or not ready on the switched vdig, so pd itself now drives one CMOS inverter in standby_hold.
