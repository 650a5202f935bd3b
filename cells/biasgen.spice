* ==========================================================================
* biasgen.spice          reference mirror, trim DAC and OTA biases
* ==========================================================================
* The DAC sinks iref (20 + code)/104 from the vbp diode, so every OTA unit
* carries 0.5 uA at code 6 and 2 uA of reference. Each branch is built
* from the OTA units that it sets, and the cascode gates are tapped off
* the vbp and CMFB reference branches, so they draw no current of their
* own. Every current the filter draws from vdd but the clock's scales
* with the code.

.subckt biasgen iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vbn vbcm vdd vss

* --------------------------------------------------------------------------
* Reference and trim DAC
* --------------------------------------------------------------------------
* reference diode, 104 units
xmr000 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; dac unit, 19.2 nA, 32 um2 so that the bits track the fixed part
xmr001 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr002 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr003 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr004 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr005 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr006 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr007 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr008 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr009 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr010 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr011 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr012 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr013 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr014 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr015 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr016 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr017 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr018 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr019 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr020 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr021 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr022 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr023 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr024 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr025 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr026 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr027 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr028 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr029 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr030 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr031 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr032 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr033 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr034 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr035 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr036 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr037 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr038 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr039 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr040 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr041 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr042 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr043 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr044 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr045 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr046 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr047 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr048 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr049 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr050 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr051 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr052 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr053 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr054 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr055 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr056 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr057 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr058 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr059 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr060 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr061 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr062 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr063 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr064 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr065 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr066 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr067 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr068 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr069 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr070 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr071 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr072 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr073 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr074 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr075 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr076 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr077 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr078 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr079 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr080 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr081 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr082 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr083 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr084 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr085 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr086 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr087 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr088 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr089 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr090 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr091 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr092 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr093 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr094 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr095 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr096 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr097 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr098 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr099 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr100 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr101 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr102 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr103 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA

* fixed part, 20 units
xmf00 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf01 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf02 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf03 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf04 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf05 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf06 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf07 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf08 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf09 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf10 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf11 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf12 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf13 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf14 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf15 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf16 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf17 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf18 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf19 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA

* bit 0, 1 unit
xmb0_0 d0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xms0 vbpc trim0 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch, off at code 6

* bit 1, 2 units
xmb1_0 d1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xmb1_1 d1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xms1 vbpc trim1 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch, 38.6 nA, drops under 1 mV

* bit 2, 4 units
xmb2_0 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xmb2_1 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xmb2_2 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xmb2_3 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xms2 vbpc trim2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch, 77.3 nA, drops under 1 mV

* bit 3, 8 units
xmb3_0 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_1 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_2 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_3 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_4 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_5 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_6 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_7 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xms3 vbpc trim3 d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch, off at code 6

* --------------------------------------------------------------------------
* vbp diode and pmos cascode bias
* --------------------------------------------------------------------------
* The diode is a top unit under a fifth of the OTA's pmos cascode, so it
* works at the top units' drain voltage. vbpc is tapped below it through
* xrp, which sets how far the top units sit above their vdsat.
xmp0 p0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58      ; vbp diode, 0.50 uA, one OTA top unit
xmc0 vbp vbpc p0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; 0.50 uA, the OTA's pmos cascode at a fifth of its width and current
xrp vbp vbpc vss sky130_fd_pr__res_high_po_0p35 l=130                                        ; 0.50 uA, 66 mV, leaves the top units 40 to 69 mV above vdsat over the corners

* --------------------------------------------------------------------------
* Tail diode
* --------------------------------------------------------------------------
* Three feed units and three diode units, so that their mismatch against
* the OTA's 22 tail units stays inside the trim budget.
xmp1a p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58      ; 0.50 uA, top unit feeding the tail diode
xmp1b p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58      ; as xmp1a, 0.50 uA
xmp1c p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58      ; as xmp1a, 0.50 uA
xmc1a vbn vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; 0.50 uA, as xmc0, holds the feed at the top units' drain voltage
xmc1b vbn vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xmc1a, 0.50 uA
xmc1c vbn vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xmc1a, 0.50 uA
xmn1a vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58     ; tail diode, 0.50 uA, one OTA tail unit
xmn1b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58     ; as xmn1a, 0.50 uA
xmn1c vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58     ; as xmn1a, 0.50 uA

* --------------------------------------------------------------------------
* CMFB reference and nmos cascode bias
* --------------------------------------------------------------------------
* One bottom unit under a fifth of the OTA's nmos cascode, so that it
* works at the bottom node's voltage. Its fifteen resistors carry a fifth
* of the current of the OTA's three, with the same drop. vbnc is tapped
* above vbcm through xrn, which places the bottom node.
xmp2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58       ; 0.50 uA, top unit feeding the CMFB reference
xmc2 vbnc vbpc p2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; 0.50 uA, as xmc0
xrn vbnc vbcm vss sky130_fd_pr__res_high_po_0p35 l=310                                        ; 0.50 uA, 155 mV, puts the bottom node at 0.285 V at ss_hot
xmn2 vbcm vbnc n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; 0.50 uA, the OTA's nmos cascode at a fifth of its width and current
xmn3 n2 vbcm dcm00 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; CMFB reference, 0.50 uA, one OTA bottom unit
xrc00 dcm00 dcm01 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; OTA degeneration unit, 0.50 uA, 4 mV
xrc01 dcm01 dcm02 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc02 dcm02 dcm03 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc03 dcm03 dcm04 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc04 dcm04 dcm05 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc05 dcm05 dcm06 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc06 dcm06 dcm07 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc07 dcm07 dcm08 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc08 dcm08 dcm09 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc09 dcm09 dcm10 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc10 dcm10 dcm11 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc11 dcm11 dcm12 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc12 dcm12 dcm13 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc13 dcm13 dcm14 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc14 dcm14 vss vss sky130_fd_pr__res_high_po_0p35 l=7.5                                      ; as xrc00, 0.50 uA, 4 mV

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cwvbp vbp vss 10f   ; estimate, runs to the OTA
cwvbn vbn vss 10f   ; estimate
cwpc vbpc vss 10f   ; estimate
cwnc vbnc vss 10f   ; estimate
cwcm vbcm vss 10f   ; estimate

.ends biasgen
