CONFIG ?= signoff/kistack.toml
BENCH ?= pulse
CORNER ?= tt

.PHONY: setup test sim pulse signoff corners lock clean

setup:
	python3 -m pip install -r requirements.txt

test:
	python3 -m pytest -q tests

# one bench at one corner, while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pulse:
	signoff sim $(CONFIG) pulse --corner tt

# every bench at every corner, judged
signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
