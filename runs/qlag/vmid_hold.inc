cvmid_hold vmid 0 1
