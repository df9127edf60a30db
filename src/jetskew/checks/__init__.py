"""Gates and checks that the project owns beside sign-off."""
