# Dynamic agreement over the tone's whole record, about half an hour of one core, recorded in doc/tone_record.txt

TONE_RUN := signoff sim tools/tone/tone_record.toml tone_record --corner tt --samples 0 -j 1 --out build/tone

.PHONY: tone-record

tone-record: deps rtl layout
	$(TONE_RUN)
