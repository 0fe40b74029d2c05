cd root && python3 -m ppgchannel.trimbench
