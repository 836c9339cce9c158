*ng_script
* Sourced by the inl deck after it has unset ngbehavior: reading a file makes ngspice take its
* compatibility flags again, so the DC sweep continues from each point instead of restarting.
