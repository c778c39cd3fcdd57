set slice vicra_sa_replica
source layout/vicra_sa.tcl
