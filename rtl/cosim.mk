cosim:
	@echo "cosim library not built yet"; exit 1
