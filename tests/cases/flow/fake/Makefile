#-----------------------------------------------------------------------
# Makefile  stand-in for the stock flow in bench tests
#-----------------------------------------------------------------------
# finish copies the report set in FAKE_REPORTS into WORK_HOME, and
# fails when FAKE_FAIL is set.
finish:
	test -z "$(FAKE_FAIL)"
	cp -R $(FAKE_REPORTS)/. $(WORK_HOME)/
