set XSCHEM_LIBRARY_PATH [file normalize xschem]:${XSCHEM_SHAREDIR}/xschem_library/devices
