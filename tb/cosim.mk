# Make fragment of the logic's modulator: its bench and its co-simulation in ngspice.
# Included by the top Makefile (paths from the project's root); also runs alone: make -f tb/cosim.mk TARGET
#
#   make cosim         build/cosim/kanto_dsm.vvp, the operating point of benches/cosim_check.spice
#   make cosim-vvp DSM_NAME=loop_tt DSM_N_INT=19 DSM_FRAC=16760439 DSM_G=2400 [DSM_P_AHEAD=1] [DSM_TCQ=400]
#                      build/cosim/DSM_NAME.vvp for one whole-loop run (lower case: ngspice lowers the
#                      case of a sim_args path). A command bench may rather build into its own run
#                      folder with tb/cosim.py (benches share no results).
#   make cosim-check   runs benches/cosim_check.spice with plain ngspice; fails unless cosim_errors = 0
#   make dsm-test      RTL bench (tb/kanto_dsm_tb.sv) and phase-domain check (tb/dsm_check.py);
#                      last line 'N passed, N failed', non-zero exit on a failure

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
PYTHON   ?= python3

COSIM_DIR  := build/cosim
DSM_DIR    := build/dsm
DSM_RTL    := rtl/kanto_dsm.sv
DSM_WRAP   := tb/kanto_dsm_cosim.sv
DSM_TB     := tb/kanto_dsm_tb.sv
IVFLAGS    := -g2012 -Wall -Wno-timescale

# One .vvp per operating point; the parameters are the wrapper's (see tb/kanto_dsm_cosim.sv).
dsm_params = -P kanto_dsm_cosim.N_INT=$(1) -P kanto_dsm_cosim.FRAC=$(2) -P kanto_dsm_cosim.G=$(3) \
             -P kanto_dsm_cosim.P_AHEAD=$(4) -P kanto_dsm_cosim.TCQ=$(5)

.PHONY: cosim cosim-vvp cosim-check dsm-test

cosim: $(COSIM_DIR)/kanto_dsm.vvp

$(COSIM_DIR)/kanto_dsm.vvp: $(DSM_RTL) $(DSM_WRAP)
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) $(IVFLAGS) -s kanto_dsm_cosim -o $@ $(call dsm_params,17,6207570,2880,1,400) $(DSM_WRAP) $(DSM_RTL)

DSM_P_AHEAD ?= 1
DSM_TCQ     ?= 400
cosim-vvp: $(DSM_RTL) $(DSM_WRAP)
	@test -n "$(DSM_NAME)" -a -n "$(DSM_N_INT)" -a -n "$(DSM_FRAC)" -a -n "$(DSM_G)" || \
	  { echo "cosim-vvp needs DSM_NAME, DSM_N_INT, DSM_FRAC and DSM_G" >&2; exit 1; }
	@case "$(DSM_NAME)" in *[A-Z/]*) echo "cosim-vvp: DSM_NAME must be lower case, no slash" >&2; exit 1;; esac
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) $(IVFLAGS) -s kanto_dsm_cosim -o $(COSIM_DIR)/$(DSM_NAME).vvp \
	  $(call dsm_params,$(DSM_N_INT),$(DSM_FRAC),$(DSM_G),$(DSM_P_AHEAD),$(DSM_TCQ)) $(DSM_WRAP) $(DSM_RTL)

cosim-check: $(COSIM_DIR)/kanto_dsm.vvp
	@mkdir -p $(COSIM_DIR)
	$(NGSPICE) -b benches/cosim_check.spice > $(COSIM_DIR)/cosim_check.log 2>&1
	@grep -E "^(edge|tcq_ns|cosim_errors)" $(COSIM_DIR)/cosim_check.log
	@grep -Eq "^cosim_errors = 0(\.0+e\+00)?$$" $(COSIM_DIR)/cosim_check.log || \
	  { echo "cosim-check failed; see $(COSIM_DIR)/cosim_check.log" >&2; exit 1; }

dsm-test: $(DSM_RTL) $(DSM_TB) tb/dsm_check.py
	@mkdir -p $(DSM_DIR)
	@rm -f $(DSM_DIR)/dsm_dump.txt
	$(IVERILOG) $(IVFLAGS) -s kanto_dsm_tb -o $(DSM_DIR)/kanto_dsm_tb.vvp $(DSM_RTL) $(DSM_TB)
	$(VVP) -n $(DSM_DIR)/kanto_dsm_tb.vvp +dump=$(DSM_DIR)/dsm_dump.txt
	@$(PYTHON) tb/dsm_check.py $(DSM_DIR)/dsm_dump.txt
